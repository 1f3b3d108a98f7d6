model tia: feedback network, ota gain, offset and noise at elec, with the core as its load
.include ../../spice/gwalock_tia.spice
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

* references, clamp and hold released
vr vr 0 0.6
rr vr vref 10k
vcl vcl 0 0.6
rcl vcl vclamp 1k
vlo lo 0 0
vhi hi 0 {vdd}
rcp lo clamp 1k
rcn hi clamp_b 1k

* calibration resistor from the stimulus, the sensor left open until the second pass
* 100 ohm of each is the stimulus source
vs vs 0 dc 0.6
rsrc vs stim 100
rcal stim elec 99.9k
rsen stim sx 1e15
rct sx elec 200k
cdl sx elec 80p
iel 0 elec dc 0 ac 1
cel elec 0 2p

* tia, its feedback current through vfm
xtia elec vref vclamp vtia vfb ib_tia pd pd_b clamp clamp_b clamp clamp_b vdd vss gwalock_tia
vfm vtia vfb dc 0

* next stage: the core with static lo and chop, integrators held in reset
xcore vref vtia ib_mi ib_mq vcm pg_i pg_i pg_q pg_q vstn vstp lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi hi lo intp_i intn_i intp_q intn_q vdd vss gwalock_core

.option method=gear reltol=1e-4
.control
op
let offset = v(vref) - v(vtia)
echo "tia_offset_v = $&offset"

* feedback admittance from its own current, open-loop gain with the real load
* f1 reads the resistance and the gain at dc, f2 the capacitance and the gbw on the single-pole slope
ac lin 1 10 10
let yf = i(vfm) / (v(vtia) - v(elec))
let gain = v(vtia) / (v(vref) - v(elec))
let rf = 1 / real(yf)
let a0 = mag(gain)
echo "rf_ohm = $&rf"
echo "ota_gain = $&a0"
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let yf = i(vfm) / (v(vtia) - v(elec))
let gain = v(vtia) / (v(vref) - v(elec))
let cf = imag(yf) / w
let gbw = mag(gain) * 100e3
* elec's own capacitance, beyond the bench's cel
let yel = (1 - (v(elec) - v(vtia)) * yf) / v(elec) - 1 / 100e3
let cel = imag(yel) / w - 2e-12
echo "cf_f = $&cf"
echo "ota_gbw_hz = $&gbw"
echo "c_elec_f = $&cel"

* transimpedance at 10 khz with the calibration resistor, for the model's check
ac lin 1 10k 10k
let zt = v(vref) - v(vtia)
let zt_re = real(zt)
let zt_im = imag(zt)
echo "zt_cal_re = $&zt_re"
echo "zt_cal_im = $&zt_im"

* noise with the sensor: rf, ota and the sensor's resistors at elec
alter rcal = 1e15
alter rsen = 9.9k
ac lin 1 10k 10k
let zt = v(vref) - v(vtia)
let zt_re = real(zt)
let zt_im = imag(zt)
echo "zt_sensor_re = $&zt_re"
echo "zt_sensor_im = $&zt_im"
noise v(vtia) iel lin 1 10k 10k
let inoise = inoise_spectrum
echo "tia_noise_a_rthz = $&inoise"
.endc
.end
