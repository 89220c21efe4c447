exgp chain ${case}
* the case's cells at transistor level with ideal wires, one transient per input edge from the DC point of its start vector

.include "${models}"
${includes}
.temp ${temp}
.option ${options}
* a pass gate held off by its side inputs leaves internal nodes without a DC path, and at FF the operating point
* of an XOR2xp5 then warns of a singular matrix; the shunt gives them one and moves no delay in its sixth digit
.option rshunt=1e15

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
