* TEXLO array bench: the tank's differential capacitance by AC at 800 MHz at frequency codes 0, 1,
* 31, 32 and 1023, and the coarse unit in fine LSBs (review R6).
* The tank (spice/tank.spice: the trim array, the varactor branch and the fixed MIM) with its
* nodes held at a 1.25 V common mode (the tank's, about, at tt) and driven +-0.5 V AC at 800 MHz;
* C = Im(I)/(w * 1 V) at tankp is the capacitance between the tank nodes that the coil sees
* (C_pn plus half of each node's capacitance to ground). The fine bits' inverters run on the
* ldo's rail from the corner's {vdd}, as in the macro; vctrl, vg and va are held at 0.9, 1.15 and
* 0.9 V by ideal sources (with the vctrl block's amplifiers in the deck the op's Newton iterates
* reached the varactors and overflowed their cosh at ff_hot, review C6).
* unit_lsb = 31 * (C(32) - C(0)) / (C(31) - C(0)), as freq.py reads it from the trim bench's
* frequencies. A carry step (31->32, 63->64, ... 511->512) is (unit_lsb - 31) fine LSBs, so its
* frequency step lies in 0..300 ppm while 31 <= unit_lsb <= 31 + 300/s, s being the fine LSB in
* ppm of frequency there; the own row unit_lsb holds that window (signoff/texlo.toml). Also
* prints the LSB and the unit in fF and the array's span C(1023) - C(0).
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/tank.spice

vdd33 vdd33 0 {vdd}
vref vref 0 {vref}
xldo vdd33 0 vref vdd18 ldo
vvc vctrl 0 0.9
vvg vg 0 1.15
vva va 0 0.9
* the tank's nodes: 1.25 V common mode, +-0.5 V AC (1 V between them)
vtp tankp 0 1.25 ac 0.5
vtn tankn 0 1.25 ac 0.5 180
xt vdd18 0 tankp tankn vctrl vg va b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 tank
* the code's bits: unit sources k*, scaled to the rail
vk9 k9 0 0
vk8 k8 0 0
vk7 k7 0 0
vk6 k6 0 0
vk5 k5 0 0
vk4 k4 0 0
vk3 k3 0 0
vk2 k2 0 0
vk1 k1 0 0
vk0 k0 0 0
bb9 b9 0 v=v(vdd18)*v(k9)
bb8 b8 0 v=v(vdd18)*v(k8)
bb7 b7 0 v=v(vdd18)*v(k7)
bb6 b6 0 v=v(vdd18)*v(k6)
bb5 b5 0 v=v(vdd18)*v(k5)
bb4 b4 0 v=v(vdd18)*v(k4)
bb3 b3 0 v=v(vdd18)*v(k3)
bb2 b2 0 v=v(vdd18)*v(k2)
bb1 b1 0 v=v(vdd18)*v(k1)
bb0 b0 0 v=v(vdd18)*v(k0)
.nodeset v(vdd18)=1.8

.control
set noaskquit
set num_threads=1
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 31
let codes[3] = 32
let codes[4] = 1023
let cap = vector(5)
let n = 0
while n < 5
  let ix = codes[n]
  let bt9 = floor(ix/512) - 2*floor(ix/1024)
  let bt8 = floor(ix/256) - 2*floor(ix/512)
  let bt7 = floor(ix/128) - 2*floor(ix/256)
  let bt6 = floor(ix/64) - 2*floor(ix/128)
  let bt5 = floor(ix/32) - 2*floor(ix/64)
  let bt4 = floor(ix/16) - 2*floor(ix/32)
  let bt3 = floor(ix/8) - 2*floor(ix/16)
  let bt2 = floor(ix/4) - 2*floor(ix/8)
  let bt1 = floor(ix/2) - 2*floor(ix/4)
  let bt0 = ix - 2*floor(ix/2)
  alter vk9 dc = $&bt9
  alter vk8 dc = $&bt8
  alter vk7 dc = $&bt7
  alter vk6 dc = $&bt6
  alter vk5 dc = $&bt5
  alter vk4 dc = $&bt4
  alter vk3 dc = $&bt3
  alter vk2 dc = $&bt2
  alter vk1 dc = $&bt1
  alter vk0 dc = $&bt0
  ac lin 1 800e6 800e6
  let cf = -imag(i(vtp))/(2*pi*800e6)*1e15
  let const.cap[const.n] = cf
  destroy
  let n = n + 1
end
setplot const
let c0 = cap[0]
let c1 = cap[1]
let c31 = cap[2]
let c32 = cap[3]
let c1023 = cap[4]
let lsb_ff = (c31 - c0)/31
let lsb1_ff = c1 - c0
let unit_ff = c32 - c0
let unit_lsb = 31*(c32 - c0)/(c31 - c0)
let span_ff = c1023 - c0
echo "c_code0_ff = $&c0"
echo "c_code1023_ff = $&c1023"
echo "lsb_ff = $&lsb_ff"
echo "lsb_0_1_ff = $&lsb1_ff"
echo "unit_ff = $&unit_ff"
echo "span_ff = $&span_ff"
echo "unit_lsb = $&unit_lsb"
.endc
.end
