exgp ${title} ${cell}
* the cell with a PWL source on every input and an ideal load; every point starts from its own DC point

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
${control}
.end
