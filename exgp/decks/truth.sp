exgp dc truth table ${cell}
* operating point of every input vector

.include "${models}"
.include "${netlist}"
.temp ${temp}
.option ${options}

.param vdd=${vdd}
${params}

vdd vdd 0 {vdd}
vss vss 0 0
${sources}
xcell ${ports} ${cell}

.control
set noaskquit
${points}
quit
.endc

.end
