Thin-oxide PMOS capacitor per fin at the header gate filter's bias, tt
* Run from a build folder that links circuits, with the BSIM-CMG osdi loaded by .spiceinit.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param rscale=1 cscale=1 wire=1 vdd=0.7
.include circuits/bias.sp

* bias alone for the filter's voltage
Vdd vdd 0 {vdd}
xbias vdd 0 pbias bias

* 100 fins of 20 nm gate, channel on vdd, gate driven at the bias
Vgate gate 0 dc 0.4 ac 1
Vchannel channel 0 {vdd}
Ncap channel gate channel channel pmos_lvt l=20n nfin=100

.option rshunt=1e12
.control
op
let bias = v(pbias)
let vsg = {vdd} - bias
print bias vsg
alter vgate dc = bias
ac lin 1 1meg 1meg
let farad_per_fin = imag(-i(vgate)) / (2 * pi * 1e6) / 100
print farad_per_fin
.endc
.end
