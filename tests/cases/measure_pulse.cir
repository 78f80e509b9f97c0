measure test waveforms, 4 GHz pulse at 30 percent duty and 3.3 GHz sine
* Pulse edges are breakpoints, so the 50% crossings are exact:
* rising at 20p + n*250p, falling at 95p + n*250p
* Written by ngspice -b measure_pulse.cir in this folder
Vpulse pulse 0 pulse(0 0.7 10p 20p 20p 55p 250p)
Vsine sine 0 sin(0.35 0.35 3.3G)
.tran 2p 1n
.control
set num_threads=1
run
wrdata measure_pulse.txt v(pulse) v(sine)
.endc
.end
