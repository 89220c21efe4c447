exgp effort check ${cell}
* two copies of the cell on one input ramp, loaded for h = 1 and h = 4

.include "${models}"
.include "${netlist}"
.temp ${temp}
.option ${options}

.param vdd=${vdd} slew=20p ramp=25p clight=1f cheavy=4f tstart=${tstart}
${params}

vdd vdd 0 {vdd}
vss vss 0 0
${sources}
xlight ${light_ports} ${cell}
xheavy ${heavy_ports} ${cell}
clight yl 0 {clight}
cheavy yh 0 {cheavy}

.control
set noaskquit
${points}
quit
.endc

.end
