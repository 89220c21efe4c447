exgp pin capacitance check ${cell} ${receiving_pin}
* the flavour's reference inverter drives ${copies} copies of the cell on their real pin, with the side inputs at their
* first state and every copy's output loaded as in the pin-capacitance run

.include "${models}"
${includes}
.temp ${temp}
.option ${options}

.param vdd=${vdd} slew=20p ramp=25p tstart=${tstart}
${params}

vdd vdd 0 {vdd}
vss vss 0 0
${sources}
xdriver ${ports} ${driver}
${sides}
${receivers}

.control
set noaskquit
${points}
quit
.endc

.end
