* caparray: group capacitances and ratios of the capacitor arrays
* ---------------------------------------------------------------------------
* caparray.sp  Group capacitance, ratio and plate parasitics
* ---------------------------------------------------------------------------

* One plate of each array is driven with 1 V of AC while every other pin
* sits at AC ground on a 0 V source. The charge that a source takes is the
* capacitance between the driven plate and its net, and the charge that
* leaves no source went to the substrate. The capacitance that sets the
* gain of ramp is the one between a group's plate and the bottom plate,
* parasitics between those two nets included.

.param drive_1 = 1
.param drive_2 = 0
.param drive_3 = 0

xpair  ca cb bottom dummy caparray_ca30cb20
vca     ca     0 dc 0 ac {drive_1}
vcb     cb     0 dc 0 ac {drive_2}
vbottom bottom 0 dc 0 ac {drive_3}
vdummy  dummy  0 dc 0

xthree a b c bottom3 dummy3 caparray_a1b4c4
va       a       0 dc 0 ac {drive_1}
vb       b       0 dc 0 ac {drive_2}
vc       c       0 dc 0 ac {drive_3}
vbottom3 bottom3 0 dc 0
vdummy3  dummy3  0 dc 0

.control
* Each ac run makes a plot of its own, so the figures are carried from
* plot to plot as variables.

* CA and A driven
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let value = abs(imag(i(vbottom))) / omega * 1e15
set ca_ff = $&value
let value = abs(imag(i(vcb))) / omega * 1e15
set ca_cb_ff = $&value
let value = (abs(imag(i(vca))) - abs(imag(i(vbottom))) - abs(imag(i(vcb))) - abs(imag(i(vdummy))))
+           / omega * 1e15
set ca_sub_ff = $&value
let value = abs(imag(i(vbottom3))) / omega * 1e15
set a_ff = $&value

* CB and B driven
alterparam drive_1 = 0
alterparam drive_2 = 1
reset
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let value = abs(imag(i(vbottom))) / omega * 1e15
set cb_ff = $&value
let value = (abs(imag(i(vcb))) - abs(imag(i(vbottom))) - abs(imag(i(vca))) - abs(imag(i(vdummy))))
+           / omega * 1e15
set cb_sub_ff = $&value
let value = abs(imag(i(vbottom3))) / omega * 1e15
set b_ff = $&value

* bottom and C driven
alterparam drive_2 = 0
alterparam drive_3 = 1
reset
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let bottom_sub_ff = (abs(imag(i(vbottom))) - abs(imag(i(vca))) - abs(imag(i(vcb)))
+                    - abs(imag(i(vdummy)))) / omega * 1e15
let c_ff = abs(imag(i(vbottom3))) / omega * 1e15

* figures
let ca_ff     = $ca_ff
let cb_ff     = $cb_ff
let ca_cb_ff  = $ca_cb_ff
let ca_sub_ff = $ca_sub_ff
let cb_sub_ff = $cb_sub_ff
let a_ff      = $a_ff
let b_ff      = $b_ff
let ratio     = ca_ff / cb_ff
let ratio_b_a = b_ff / a_ff
let ratio_c_b = c_ff / b_ff
print ca_ff cb_ff ratio ca_cb_ff ca_sub_ff cb_sub_ff bottom_sub_ff
print a_ff b_ff c_ff ratio_b_a ratio_c_b
.endc

.end
