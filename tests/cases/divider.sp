* a cell whose output sits at half the supply for every input
.subckt DIVIDER VSS VDD A Y
ra A VSS 1k
rtop VDD Y 1k
rbottom Y VSS 1k
.ends DIVIDER
