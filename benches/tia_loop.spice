tia loop: loop gain of the tia with the randles sensor and with the calibration resistor, broken between vo and vfb
.include ../spice/gwalock_tia.spice
.include ../spice/gwalock_mult.spice

* supplies, the tia on its own source
vdda vdda 0 {vdd}
vddm vddm 0 {vdd}
vss vss 0 0

* references and bias
vr vr 0 0.6
rr vr vref 10k
rcl vr vclamp 1k
rst vr stim 100
itia ib 0 1u
vc vc 0 {0.6*vdd}
rc vc vcm 10k
imi ibi 0 0.2u
imq ibq 0 0.2u

* power-down released
vpd0 pd0 0 0
rpd0 pd0 pd 1k
vpd1 pd1 0 {vdd}
rpd1 pd1 pd_b 1k

* clamp and hold released, and closed for the last pass
.csparam vsup={vdd}
vcl0 cl0 0 0
rcl0 cl0 clamp 1k
vcl1 cl1 0 {vdd}
rcl1 cl1 clamp_b 1k

* randles sensor, and the calibration resistor left open until the second pass
* 100 ohm of rs and of the resistor is the stimulus source
rsol elec sm 9.9k
rct sm stim 200k
cdl sm stim 80p
rcal elec stim 1e15
cel elec 0 2p

* tia, with a series voltage and a shunt current injection between vo and vfb
xtia elec vref vclamp vo vfb ib pd pd_b clamp clamp_b clamp clamp_b vdda vss gwalock_tia
vmy vo ny dc 0
vinj nx ny dc 0 ac 1
iinj 0 ny dc 0 ac 0
vmx nx vfb dc 0

* next stage: i and q multipliers with static lo
vlo lo0 0 0
rlo lo0 lo 1k
vlob lo1 0 {vdd}
rlob lo1 lob 1k
xmi vref vo lo lob ibi vcm pgi pgi outpi outni vddm vss gwalock_mult
xmq vref vo lo lob ibq vcm pgq pgq outpq outnq vddm vss gwalock_mult
cpi outpi vss 3p
cni outni vss 3p
cpq outpq vss 3p
cnq outnq vss 3p

.option method=gear reltol=1e-4
.control
op
let idd = -i(vdda) * 1e6
echo "idd_ua = $&idd"

* first pass on the sensor, second on the calibration resistor, third on the sensor as the follower
* of the wake-up, elec clamped and vfb shorted to it
foreach case 1 2 3
  if $case = 2
    alter rsol = 1e15
    alter rcal = 99.9k
  end
  if $case = 3
    alter rsol = 9.9k
    alter rcal = 1e15
    alter vcl0 dc = $&vsup
    alter vcl1 dc = 0
  end

  * voltage injection; the ota gain is read here with its real load
  * gbw is gain times frequency at 100 khz, on the single-pole slope
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 0.1 1g
  let tv = -v(ny) / v(nx)
  if $case = 1
    let ota = v(vo) / (v(vref) - v(elec))
    let otamag = db(ota)
    let fmag = mag(ota) * frequency / 1e6
    meas ac dc_gain_db find otamag at=0.1
    meas ac gbw_mhz find fmag at=100k
  end
  set tvplot = $curplot

  * current injection, then middlebrook's combination of the two
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 0.1 1g
  let ti = -i(vmy) / i(vmx)
  let tv = {$tvplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = db(t)
  let tph = 180 / pi * cph(t)
  if $case = 1
    wrdata loop_gain.txt tmag tph
  end

  * first unity crossing, interpolated on log frequency
  let n = length(tmag)
  let k = 1
  let hit = 0
  while k < n
    if hit = 0
      if tmag[k] < 0
        if tmag[k-1] >= 0
          let hit = k
        end
      end
    end
    let k = k + 1
  end
  if hit > 0
    let m0 = tmag[hit-1]
    let m1 = tmag[hit]
    let x = m0 / (m0 - m1)
    let f0 = real(frequency[hit-1])
    let f1 = real(frequency[hit])
    let ugf = f0 * (f1 / f0)^x / 1e6
    let pm = 180 + tph[hit-1] + x * (tph[hit] - tph[hit-1])
    if $case = 1
      echo "ugf_mhz = $&ugf"
      echo "pm_deg = $&pm"
    end
    if $case = 2
      echo "ugf_cal_mhz = $&ugf"
      echo "pm_cal_deg = $&pm"
    end
    if $case = 3
      echo "ugf_follower_mhz = $&ugf"
      echo "pm_follower_deg = $&pm"
    end
  else
    echo "loop gain of pass $case never crosses unity, no margin given"
  end
end
.endc
.end
