exgp pin capacitance study ${driver} into ${load}
* the flavour's reference inverter drives the real pins of one or two receivers, side inputs held at their first state and
* every receiver's output loaded as in the pin-capacitance run

.include "${models}"
${includes}
.temp ${temp}
.option ${options}

.param slew=20p ramp=25p tstart=${tstart}
${params}

* the supply is written as a number because with {vdd} the first operating point of some receivers reports a
* singular matrix before gmin stepping settles it, and the log check rejects such a run
vdd vdd 0 ${vdd}
vss vss 0 0
${sources}
xdriver ${ports} ${driver}
${receivers}

.control
set noaskquit
${points}
quit
.endc

.end
