Atarin ring and header noise at instants of the cycle, for the random-jitter budget
* noise.inc holds the bias and oscillator at a code with every ring node and the ring supply held
* at one instant's voltages, and a copy of the bias and header into a held ring supply.
* noise_control.inc runs one .noise for each instant and output. The default solver is kept,
* because KLU breaks .noise.
.include signoff.inc
.include levels.inc
.include noise.inc

Vdd vdd 0 {vdd}
Vpark park 0 0

.option rshunt=1e12
.include noise_control.inc
.end
