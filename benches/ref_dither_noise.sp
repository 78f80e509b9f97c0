Atarin dither delay: drain current noise of its stages at their switching bias
* signoff.inc holds the corner. The devices repeat the sizes in circuits/ref_dither.sp, because
* a source can't be placed on a node inside the cell.
.include signoff.inc

Vsupply vdd 0 {vdd}

* ramp driver while it discharges the ramp: gate at the supply, drain at half supply
Vgate gate 0 dc {vdd} ac 1
Vhalf1 half1 0 {vdd/2}
Vsense1 half1 drain1 0
Ndriven drain1 gate 0 0 nmos_lvt l=20n nfin=20

* restoring stages with input and output at half supply, both devices on
Vmid mid 0 {vdd/2}
Vhalf2 half2 0 {vdd/2}
Vsense2 half2 drain2 0
Nrestore1n drain2 mid nsource2 0 nmos_lvt l=20n nfin=20
Vnfirst nsource2 0 0
Nrestore1p drain2 mid vdd vdd pmos_lvt l=20n nfin=30
Vhalf3 half3 0 {vdd/2}
Vsense3 half3 drain3 0
Nrestore2n drain3 mid nsource3 0 nmos_lvt l=20n nfin=14
Vnsecond nsource3 0 0
Nrestore2p drain3 mid vdd vdd pmos_lvt l=20n nfin=20
Vhalf4 half4 0 {vdd/2}
Vsense4 half4 drain4 0
Noutn drain4 mid nsource4 0 nmos_lvt l=20n nfin=20
Vnoutput nsource4 0 0
Noutp drain4 mid vdd vdd pmos_lvt l=20n nfin=28

* currents as voltages for .noise
Hdrive sense1 0 Vsense1 1
Hfirst sense2 0 Vsense2 1
Hsecond sense3 0 Vsense3 1
Houtput sense4 0 Vsense4 1
Rdrive sense1 0 1meg
Rfirst sense2 0 1meg
Rsecond sense3 0 1meg
Routput sense4 0 1meg

.control
op
let driver_current = i(vsense1)
let first_current = i(vnfirst)
let second_current = i(vnsecond)
let output_current = i(vnoutput)
let value = 1e6*driver_current
echo "driver_current_ua = $&value"

* white density at the top of the sweep, and flicker (total less white) over 10 kHz to 100 MHz

noise v(sense1) Vgate dec 20 1e3 1e10
setplot noise1
let density = onoise_spectrum
let white = density[length(density)-1]
let excess = density*density-white*white
let k = 1
let flicker = 0
while k lt length(frequency)
  let lower = k-1
  if (frequency[$&lower] ge 1e4) and (frequency[$&k] le 1e8)
    let flicker = flicker+0.5*(excess[$&k]+excess[$&lower])*(frequency[$&k]-frequency[$&lower])
  end
  let k = k+1
end
let value = 1e12*white
echo "driver_white_pa_per_rthz = $&value"
let value = 1e9*sqrt(flicker)
echo "driver_flicker_na_rms = $&value"
let value = sqrt(flicker)/op1.driver_current
echo "driver_flicker_relative = $&value"
setplot op1

noise v(sense2) Vgate dec 20 1e3 1e10
setplot noise3
let density = onoise_spectrum
let white = density[length(density)-1]
let excess = density*density-white*white
let k = 1
let flicker = 0
while k lt length(frequency)
  let lower = k-1
  if (frequency[$&lower] ge 1e4) and (frequency[$&k] le 1e8)
    let flicker = flicker+0.5*(excess[$&k]+excess[$&lower])*(frequency[$&k]-frequency[$&lower])
  end
  let k = k+1
end
let value = 1e12*white
echo "first_stage_white_pa_per_rthz = $&value"
let value = 1e9*sqrt(flicker)
echo "first_stage_flicker_na_rms = $&value"
let value = sqrt(flicker)/op1.first_current
echo "first_stage_flicker_relative = $&value"
setplot op1

noise v(sense3) Vgate dec 20 1e3 1e10
setplot noise5
let density = onoise_spectrum
let white = density[length(density)-1]
let excess = density*density-white*white
let k = 1
let flicker = 0
while k lt length(frequency)
  let lower = k-1
  if (frequency[$&lower] ge 1e4) and (frequency[$&k] le 1e8)
    let flicker = flicker+0.5*(excess[$&k]+excess[$&lower])*(frequency[$&k]-frequency[$&lower])
  end
  let k = k+1
end
let value = 1e12*white
echo "second_stage_white_pa_per_rthz = $&value"
let value = 1e9*sqrt(flicker)
echo "second_stage_flicker_na_rms = $&value"
let value = sqrt(flicker)/op1.second_current
echo "second_stage_flicker_relative = $&value"
setplot op1

noise v(sense4) Vgate dec 20 1e3 1e10
setplot noise7
let density = onoise_spectrum
let white = density[length(density)-1]
let excess = density*density-white*white
let k = 1
let flicker = 0
while k lt length(frequency)
  let lower = k-1
  if (frequency[$&lower] ge 1e4) and (frequency[$&k] le 1e8)
    let flicker = flicker+0.5*(excess[$&k]+excess[$&lower])*(frequency[$&k]-frequency[$&lower])
  end
  let k = k+1
end
let value = 1e12*white
echo "output_stage_white_pa_per_rthz = $&value"
let value = 1e9*sqrt(flicker)
echo "output_stage_flicker_na_rms = $&value"
let value = sqrt(flicker)/op1.output_current
echo "output_stage_flicker_relative = $&value"
setplot op1
.endc
.end
