* gate: logic levels and delays of the showcase gates
* ---------------------------------------------------------------------------
* gate.sp  Logic levels and delays of the showcase gates
* ---------------------------------------------------------------------------

* a, b and c count up in binary, a state every 2 ns, and every output is
* read 1.5 ns into each state. The logic error is the largest distance of an
* output from its expected level, as a fraction of VDD. Delays are taken at
* the 50 % points with 5 fF on every output. An output whose level was not
* measured counts as a whole VDD off.

.param tstate = 2n

xn3 a b c n3 vdd vss gate_nand3
xn2 a b n2   vdd vss gate_nand2
xr2 a b r2   vdd vss gate_nor2
xdv a dv     vdd vss gate_drv
xdl a dl     vdd vss gate_dly
cn3 n3 0 5f
cn2 n2 0 5f
cr2 r2 0 5f
cdv dv 0 5f
cdl dl 0 5f
vdd vdd 0 {vdd}
vss vss 0 0
va  a   0 pulse(0 {vdd} {1 * tstate} 50p 50p {1 * tstate - 50p} {2 * tstate})
vb  b   0 pulse(0 {vdd} {2 * tstate} 50p 50p {2 * tstate - 50p} {4 * tstate})
vc  c   0 pulse(0 {vdd} {4 * tstate} 50p 50p {4 * tstate - 50p} {8 * tstate})

.tran 5p 16n

.control
run
let half = v(vdd)[0] / 2
let full = v(vdd)[0]

* Expected levels of the eight states, a the lowest bit
compose want_n3  values 1 1 1 1 1 1 1 0
compose want_n2  values 1 1 1 0 1 1 1 0
compose want_r2  values 1 0 0 0 1 0 0 0
compose want_inv values 1 0 1 0 1 0 1 0

let logic_error = 0
let state = 0
while state < 8
  let at = (state * 2 + 1.5) * 1n
  unlet l_n3 l_n2 l_r2 l_dv l_dl
  meas tran l_n3 find v(n3) at=$&at
  meas tran l_n2 find v(n2) at=$&at
  meas tran l_r2 find v(r2) at=$&at
  meas tran l_dv find v(dv) at=$&at
  meas tran l_dl find v(dl) at=$&at
  let errors = vector(5) * 0 + 1
  let errors[0] = abs(l_n3 / full - want_n3[state])
  let errors[1] = abs(l_n2 / full - want_n2[state])
  let errors[2] = abs(l_r2 / full - want_r2[state])
  let errors[3] = abs(l_dv / full - want_inv[state])
  let errors[4] = abs(l_dl / full - want_inv[state])
  if vecmax(errors) > logic_error
    let logic_error = vecmax(errors)
  end
  let state = state + 1
end

* Delays: a rises at 14 ns into the state where NAND3 falls, NOR2 rises at
* 8 ns when a and b fall together, and both inverters fall at 2 ns
meas tran t_a14  when v(a)=$&half rise=4
meas tran t_n3   when v(n3)=$&half fall=1 td=13n
meas tran t_ab8  when v(b)=$&half fall=1
meas tran t_r2   when v(r2)=$&half rise=1 td=7n
meas tran t_a2   when v(a)=$&half rise=1
meas tran t_dv   when v(dv)=$&half fall=1
meas tran t_dl   when v(dl)=$&half fall=1
let nand3_tphl_ps = (t_n3 - t_a14) * 1e12
let nor2_tplh_ps  = (t_r2 - t_ab8) * 1e12
let drv_tphl_ps   = (t_dv - t_a2) * 1e12
let dly_tphl_ps   = (t_dl - t_a2) * 1e12
print logic_error nand3_tphl_ps nor2_tplh_ps drv_tphl_ps dly_tphl_ps
.endc

.end
