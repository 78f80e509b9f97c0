Atarin dither delay: jitter from device noise injected as seeded currents
* signoff.inc holds the corner and the cells, as for the block testbench. noise.inc sets the white
* drain current densities of the driver and the three restoring stages at their switching bias,
* from the stage noise deck, and the code.
.include signoff.inc
.include noise.inc
.option seed=1
* Devices are silent in transient, so each stage's noise is a seeded current on its output,
* amplified 10 times to stand well above the solver's own jitter (under 0.01 ps).
.param gain=10 sample=2p
.option method=trap
* 10 G on every node, because the ff operating point at -10 C has failed without it
.option rshunt=1e10

Vsupply vdd 0 {vdd}
Vdither vdl 0 {vdd}

* reference from a kit buffer through 200 ohm, at 333 MHz to fit more edges in the run, which still
* lets the ramp settle high at ss, code 62
Vsource source 0 pulse(0 {vdd} 0.3n 20p 20p 1.48n 3n)
Xdriver 0 vdd source driven BUFx2_ASAP7_75t_L
Rdriver driven ref_in {200*rscale}
Xrefbuf vdd 0 ref_in ref refbuf
Clogic ref 0 1f                  $ logic clock input

Xdut vdl 0 ref out d0 d1 d2 d3 d4 d5 ref_dither
Croute out 0 {2f*wire}           $ route to the flops

* fixed code
Xline0 0 vdd code0 d0 BUFx2_ASAP7_75t_L
Xline1 0 vdd code1 d1 BUFx2_ASAP7_75t_L
Xline2 0 vdd code2 d2 BUFx2_ASAP7_75t_L
Xline3 0 vdd code3 d3 BUFx2_ASAP7_75t_L
Xline4 0 vdd code4 d4 BUFx2_ASAP7_75t_L
Xline5 0 vdd code5 d5 BUFx2_ASAP7_75t_L
Vcode0 code0 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* noise currents
Inoise_ramp 0 xdut.ramp trrandom(2 {sample} 0 {gain*driver_noise*sqrt(0.5/sample)} 0)
Inoise_first 0 xdut.restore1 trrandom(2 {sample} 0 {gain*first_noise*sqrt(0.5/sample)} 0)
Inoise_second 0 xdut.restore2 trrandom(2 {sample} 0 {gain*second_noise*sqrt(0.5/sample)} 0)
Inoise_out 0 out trrandom(2 {sample} 0 {gain*output_noise*sqrt(0.5/sample)} 0)

* ring node pair at 4 GHz, 0 to 0.4 V, with a ring node's drive
Vringa sringa 0 pulse(0 0.4 0.1n 20p 20p 105p 250p)
Vringb sringb 0 pulse(0.4 0 0.1n 20p 20p 105p 250p)
Rringa sringa ringa 1k
Rringb sringb ringb 1k
Cringa ringa 0 4f
Cringb ringb 0 4f

* load: eight StrongARM flops as in the TDC and the two retime syncs
Xsa0 vdd 0 out ringa ringb q0 strongarm
Xsa1 vdd 0 out ringa ringb q1 strongarm
Xsa2 vdd 0 out ringa ringb q2 strongarm
Xsa3 vdd 0 out ringa ringb q3 strongarm
Xsa4 vdd 0 out ringb ringa q4 strongarm
Xsa5 vdd 0 out ringb ringa q5 strongarm
Xsa6 vdd 0 out ringb ringa q6 strongarm
Xsa7 vdd 0 out ringb ringa q7 strongarm
Xrestorer vdd 0 ringa ringb ra rb retime_restorer
Xsync2 vdd 0 ra out cp2 cn2 retime_sync
Xsync6 vdd 0 rb out cp6 cn6 retime_sync
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
Ccp2 cp2 0 2f
Ccn2 cn2 0 2f
Ccp6 cp6 0 2f
Ccn6 cn6 0 2f

.control
save vdd ref out
tran 0.5p 52.5n 0 1p
let supply = v(vdd)[0]
let mid = 0.5*supply

* delays of edges 3 to 18
let delay = vector(16)*0-1
let k = 3
while k le 18
  meas tran tin when v(ref)=$&mid rise=$&k
  meas tran tout when v(out)=$&mid rise=$&k
  let slot = k-3
  let delay[$&slot] = tout-tin
  let k = k+1
end
let spread = sqrt(mean((delay-mean(delay))*(delay-mean(delay)))*16/15)
let value = 1e12*mean(delay)
echo "delay_ps = $&value"
* divided by gain
let value = 1e12*spread/10
echo "jitter_ps = $&value"
let measured_ok = (vecmin(delay) gt 0) and (vecmax(delay) lt 1e-9)
echo "measured_ok = $&measured_ok"
let sim_end_ns = 1e9*time[length(time)-1]
echo "sim_end_ns = $&sim_end_ns"
.endc
.end
