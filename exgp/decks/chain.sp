exgp chain ${case}
* the case's cells at transistor level with ideal wires, one transient per input edge from the DC point of its start vector

.include "${models}"
${includes}
.temp ${temp}
.option ${options}

.param vdd=${vdd} ramp=25p tstart=${tstart} v0=0 v1=0

vdd vdd 0 {vdd}
vss vss 0 0
vin ${input} 0 pwl(0 {v0} {tstart} {v0} {tstart+ramp} {v1})
${sides}

${instances}
cload ${output} 0 ${load}f

* every cell output starts from its logic level; from zero the DC point of an AOI22xp5 with both B
* transistors on went singular and needed gmin stepping
.param ${guesses}
.nodeset ${nodesets}

.control
set noaskquit
${points}
quit
.endc

.end
