vt_length: constant-current threshold and off current of sg13_lv devices against channel length

.param length=0.13u
.param width=10u
.param diffusion=0.3u

* threshold devices, |Vds| = 50 mV
Vgaten gaten 0 0
Vdrainn drainn 0 50m
Xvtn drainn gaten 0 0 sg13_lv_nmos w={width} l={length} ng=1
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}

* PMOS source and well ride on the swept node, so Vsg equals v(gaten)
Vdrainp gaten drainp 50m
Xvtp drainp 0 gaten gaten sg13_lv_pmos w={width} l={length} ng=1
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}

* off devices, |Vds| = VDD/2
Vsupply supply 0 {vdd}
Vhalfn halfn 0 {vdd/2}
Xoffn halfn 0 0 0 sg13_lv_nmos w={width} l={length} ng=1
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}
Vhalfp halfp 0 {vdd/2}
Xoffp halfp supply supply supply sg13_lv_pmos w={width} l={length} ng=1
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}

.control
set num_threads=1
echo vt_length table: constant-current threshold at 100 nA x W/L, off current with the gate at the source
foreach lum 0.13 0.15 0.18 0.25 0.35 0.5 1 2 5 10
  alterparam length = {$lum * 1e-6}
  reset

  op
  let ioffn = abs(i(vhalfn)) / 10 * 1e9
  let ioffp = abs(i(vhalfp)) / 10 * 1e9
  set ioffn = $&ioffn
  set ioffp = $&ioffp

  * interpolate on log current instead of meas, whose printed results would read as figures
  dc vgaten 0 1.4 1m
  let target = ln(100e-9 * 10 / $lum)
  let gate = v(gaten)
  let idn = ln(abs(i(vdrainn)) + 1e-18)
  let idp = ln(abs(i(vdrainp)) + 1e-18)
  let kn = mean(idn lt target) * length(idn)
  let kp = mean(idp lt target) * length(idp)
  let knlow = kn - 1
  let kplow = kp - 1
  set kn = $&kn
  set kp = $&kp
  set knlow = $&knlow
  set kplow = $&kplow
  let vtn = gate[$knlow] + (target - idn[$knlow]) / (idn[$kn] - idn[$knlow]) * 1e-3
  let vtp = -(gate[$kplow] + (target - idp[$kplow]) / (idp[$kp] - idp[$kplow]) * 1e-3)
  echo L_um $lum vtn $&vtn vtp $&vtp ioffn_na_per_um $ioffn ioffp_na_per_um $ioffp
end
.endc

.end
