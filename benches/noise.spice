noise: input-referred current noise at 10 khz with the sensor, choppers static
.include ../spice/gwalock_afe.spice

* supplies, references and static logic levels
vdd vdd 0 {vdd}
vss vss 0 0
vr vr 0 0.6
rr vr vref 10k
vcl vcl 0 0.6
rcl vcl vclamp 1k
bst vdd istep i = 80n * tanh((v(vdd) - v(istep)) / 50m)
vhi hi 0 {vdd}
vlo lo 0 0
rck hi clk 1k
rpd lo pdl 1k
rcm lo clampl 1k
rli lo loil 1k
rlq lo loql 1k
rch lo chopl 1k
rui lo upil 1k
rdi lo dnil 1k
ruq lo upql 1k
rdq lo dnql 1k
rrs lo rstl 1k

* randles sensor from the stimulus source, whose dc level centres the integrators
vs vs 0 dc 0.6
rsrc vs stim 100
rsen stim sx 9.9k
rct sx elec 200k
cdl sx elec 80p
iel 0 elec dc 0 ac 1
cel elec 0 2p

xafe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd vss gwalock_afe

.option method=gear reltol=1e-4
.control
* the tia output gives the first guess, since the integrators may rail with the stimulus at vref
* with 210 kohm of sensor, vtia moves 4.76 mV for every mV of stimulus
op
let dm = v(xafe.intp_i) - v(xafe.intn_i)
let guess = 1e6 * (v(vtia) - v(vref)) / 4.76
set offprev = 0
set dmprev = "$&dm"
set offnow = "$&guess"

* secant search on the stimulus offset in uV, held once the i integrator is within 0.5 mV
* vectors are kept in variables because every op opens a new plot
foreach k 1 2 3 4 5 6
  let level = 0.6 + $offnow * 1e-6
  alter vs dc = $&level
  op
  let dm = v(xafe.intp_i) - v(xafe.intn_i)
  let offnext = $offnow
  if abs(dm) > 0.5e-3
    if abs($offnow - ($offprev)) > 1e-3
      let slope = (dm - ($dmprev)) / ($offnow - ($offprev))
      if abs(slope) > 1e-6
        let offnext = $offnow - dm / slope
      end
    end
  end
  set offprev = $offnow
  set dmprev = "$&dm"
  set offnow = "$&offnext"
end

* operating point of the figure
let level = 0.6 + $offnow * 1e-6
alter vs dc = $&level
op
let dm_i_mv = 1000 * (v(xafe.intp_i) - v(xafe.intn_i))
let dm_q_mv = 1000 * (v(xafe.intp_q) - v(xafe.intn_q))
let cm_i_mv = 1000 * ((v(xafe.intp_i) + v(xafe.intn_i)) / 2)
let stim_offset_uv = $offnow
echo "int_dm_i_mv = $&dm_i_mv"
echo "int_dm_q_mv = $&dm_q_mv"
echo "int_cm_i_mv = $&cm_i_mv"
echo "stim_offset_uv = $&stim_offset_uv"
set centred = 0
if abs(dm_i_mv) < 20
  if abs(dm_q_mv) < 20
    set centred = 1
  end
end

* one point at 10 khz; meas refuses a noise plot, so the spectrum is read as a scalar
noise v(xafe.intp_i, xafe.intn_i) iel lin 1 10k 10k
let in_pa = 1e12 * inoise_spectrum
if $centred = 1
  echo "in_pa_rthz = $&in_pa"
else
  echo "integrators off centre by more than 20 mV, no noise figure given"
end
.endc
.end
