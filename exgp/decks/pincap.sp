exgp input charge ${cell}
* charge drawn from the input source up to its delay threshold and over the whole edge, output loaded

.include "${models}"
.include "${netlist}"
.temp ${temp}
.option ${options}

.param vdd=${vdd} slew=20p ramp=25p cload=1f tstart=${tstart}
${params}

vdd vdd 0 {vdd}
vss vss 0 0
${sources}
xcell ${ports} ${cell}
cload ${output} 0 {cload}

.control
set noaskquit
${points}
quit
.endc

.end
