* cap_array_ac.sp  capacitor array, differential and common-mode C at every code
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, vcm, the array netlist and
* a wrapper subcircuit cap_array around the array under test.

* ------------------------------------------------------------------------------
* Trim bits, set per code by alterparam
* ------------------------------------------------------------------------------
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
VB0 b0 0 {vdd*bit0}
VB1 b1 0 {vdd*bit1}
VB2 b2 0 {vdd*bit2}
VB3 b3 0 {vdd*bit3}
VB4 b4 0 {vdd*bit4}

* ------------------------------------------------------------------------------
* Antisymmetric drive about vcm, 1 V differential
* ------------------------------------------------------------------------------
VDP dp 0 dc {vcm} ac 0.5
VDN dn 0 dc {vcm} ac 0.5 180
XD dp dn b0 b1 b2 b3 b4 0 cap_array

* ------------------------------------------------------------------------------
* Common-mode drive, 1 V on both outputs
* ------------------------------------------------------------------------------
VC cm 0 dc {vcm} ac 1
XC cm cm b0 b1 b2 b3 b4 0 cap_array

.control
let omega = 2 * pi * 1e6
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let k4 = floor(c / 16)
  let k3 = floor(c / 8) - 2 * floor(c / 16)
  let k2 = floor(c / 4) - 2 * floor(c / 8)
  let k1 = floor(c / 2) - 2 * floor(c / 4)
  let k0 = c - 2 * floor(c / 2)
  alterparam bit0 = $&k0
  alterparam bit1 = $&k1
  alterparam bit2 = $&k2
  alterparam bit3 = $&k3
  alterparam bit4 = $&k4
  reset
  ac lin 1 1e6 1e6
  let idiff = (i(vdn) - i(vdp)) / 2
  let cd = imag(idiff) / omega * 1e12
  let gd = real(idiff) * 1e6
  let cc = -imag(i(vc)) / omega / 2 * 1e12
  echo "cdiff_$code = $&cd"
  echo "gdiff_$code = $&gd"
  echo "ccm_$code = $&cc"
  destroy all
end
.endc
.end
