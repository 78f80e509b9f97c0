Atarin bias at its operating point, for the initial conditions of the macro runs
* bias_op.inc comes from atarin/macro.py: the supply
.include signoff.inc
.include bias_op.inc

xbias vdd 0 pbias bias
Cw_pbias pbias 0 {0.15f*wire}

.option rshunt=1e12
.control
op
print v(pbias) v(xbias.pcore) v(xbias.ngate) v(xbias.source) v(xbias.drive) v(xbias.gate_ref) v(xbias.kick)
.endc
.end
