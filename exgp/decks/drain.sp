exgp drain current ${flavour}
* one device of each type at three drain biases, the gate swept from 0 to VDD

.include "${models}"
.temp ${temp}
.option ${options}

.param vdd=${vdd}

vdd vdd 0 {vdd}

* nmos with source and bulk at ground
vgate_n gate_n 0 0
vdrain_n_lin drain_n_lin 0 ${linear}
vdrain_n_ohm drain_n_ohm 0 ${ohmic}
vdrain_n_sat drain_n_sat 0 {vdd}
${prefix}n_lin drain_n_lin gate_n 0 0 ${nmos} ${nmos_size}
${prefix}n_ohm drain_n_ohm gate_n 0 0 ${nmos} ${nmos_size}
${prefix}n_sat drain_n_sat gate_n 0 0 ${nmos} ${nmos_size}

* pmos with source and bulk at vdd, each source set to |Vgs| or |Vds|
vgate_p vdd gate_p 0
vdrain_p_lin vdd drain_p_lin ${linear}
vdrain_p_ohm vdd drain_p_ohm ${ohmic}
vdrain_p_sat vdd drain_p_sat {vdd}
${prefix}p_lin drain_p_lin gate_p vdd vdd ${pmos} ${pmos_size}
${prefix}p_ohm drain_p_ohm gate_p vdd vdd ${pmos} ${pmos_size}
${prefix}p_sat drain_p_sat gate_p vdd vdd ${pmos} ${pmos_size}

.control
set noaskquit
${points}
quit
.endc

.end
