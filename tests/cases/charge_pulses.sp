* a buffer whose input holds 0.5 fF and draws a current pulse of known charge; with a 25 ps ramp from 5 ps the
* input crosses 50% at 17.5 ps, and the pulse sits at PULSE_START to PULSE_START + 0.3 ps
.subckt PULSES VSS VDD A Y
cin A VSS 0.5f
ipulse A VSS pwl(0 0 {pulse_start} 0 {pulse_start+0.1p} 100u {pulse_start+0.2p} 100u {pulse_start+0.3p} 0)
ebuffer Y VSS A VSS 1
.ends PULSES
