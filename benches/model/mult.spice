model mult: the i multiplier's dc transfer and offsets into held integrator nodes, and its noise
.include ../../spice/gwalock_core.spice
.include ../../spice/gwalock_bias.spice

* supplies, bias block awake, istep from vdd as in the channel
vdd vdd 0 {vdd}
vss vss 0 0
vpd pdin 0 0
rpd pdin pd 1k
vpdb pdbin 0 {vdd}
rpdb pdbin pd_b 1k
bst vdd istep i = 80n * tanh((v(vdd) - v(istep)) / 50m)
xbias pd pd_b istep ib_tia ib_mi ib_mq vstn vstp vcm vthp vthn vdd vss gwalock_bias
cth1 vthp vss 40f
cth2 vthn vss 40f

* references, vtia from a source through 1 kohm
vr vr 0 0.6
rr vr vref 10k
vt vt 0 dc 0.6 ac 1
rt vt vtia 1k

* static lo and chop, no step, reset open
vlo lo 0 0
vlob lob 0 {vdd}
vch ch 0 0
vchb chb 0 {vdd}
vzero zero 0 0
vone one 0 {vdd}
rd1 lo lod 1k
rd2 lob lobd 1k
rd3 ch chd 1k
rd4 chb chbd 1k

xcore vref vtia ib_mi ib_mq vcm pg_i pg_i pg_q pg_q vstn vstp lod lobd lod lobd chd chbd
+ zero one zero one zero one zero one zero one intp_i intn_i intp_q intn_q vdd vss gwalock_core

* integrator nodes held at vcm through 1 mohm, the currents read in the sources
* for the noise the resistors become 10 Mohm, whose own noise the bench takes out
efp hp 0 vcm 0 1
efn hn 0 vcm 0 1
rhp hp intp_i 1m
rhn hn intn_i 1m
eqp hqp 0 vcm 0 1
eqn hqn 0 vcm 0 1
rqp hqp intp_q 1m
rqn hqn intn_q 1m

.option method=gear reltol=1e-4
.control
* differential current into intp, from vtia = vref - x, for lo = 0 then lo = 1
* x is read against the vref that the multiplier sees
dc vt 0.44 0.76 0.01
let x0 = v(vref) - v(vtia)
let i0 = (i(efp) - i(efn)) / 2
set plot0 = $curplot
alter vlo dc = $&vdd
alter vlob dc = 0
dc vt 0.44 0.76 0.01
let x1 = v(vref) - v(vtia)
let i1 = (i(efp) - i(efn)) / 2
let n = length(x1)
let k = 0
while k < n
  let xa = {$plot0}.x0[k]
  let ia = {$plot0}.i0[k]
  let xb = x1[k]
  let ib = i1[k]
  echo "point $&k $&xa $&ia $&xb $&ib"
  let k = k + 1
end

* noise referred to vtia, lo = 0, integrators loose on 10 Mohm
alter vlo dc = 0
alter vlob dc = $&vdd
alter rhp = 10meg
alter rhn = 10meg
op
let dm = 1000 * (v(intp_i) - v(intn_i))
echo "noise_dm_mv = $&dm"
noise v(intp_i, intn_i) vt lin 1 10k 10k
let vn = inoise_spectrum
echo "multiplier_noise_v_rthz = $&vn"
.endc
.end
