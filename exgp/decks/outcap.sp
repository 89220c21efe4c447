exgp output capacitance ${cell}
* small-signal admittance of the output held by a dc source, the inputs held at their levels

.include "${models}"
.include "${netlist}"
.temp ${temp}
.option ${options}

.param vdd=${vdd} vbias=0
${params}

vdd vdd 0 {vdd}
vss vss 0 0
${sources}
xcell ${ports} ${cell}
vforce ${output} 0 dc {vbias} ac 1

.control
set noaskquit
${points}
quit
.endc

.end
