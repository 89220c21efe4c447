exgp arc transient ${cell}
* one transient per point and input edge, each from the DC point of its start vector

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
