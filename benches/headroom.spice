headroom: drain-source margins of the i path multiplier and output chopper, lo and chop static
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
iel 0 elec dc 0
cel elec 0 2p

xafe elec vref vclamp istep clk pdl clampl loil loql chopl upil dnil upql dnql rstl
+ hi_i lo_i_cmp hi_q lo_q_cmp vtia vdd vss gwalock_afe

* stands in for the average step current, so that a full-scale product holds the integrators centred
ibal xafe.intp_i xafe.intn_i dc 0

.option method=gear reltol=1e-4
.control
op
let kt4_mv = 4000 * 8.617333e-5 * @n.xafe.xcore.xmi.xma.nsg13_lv_nmos[tk]
set kt4_mv = "$&kt4_mv"
echo "kt4_mv = $&kt4_mv"

* three cases: zero input, and full-scale electrode current of both signs (vtia at vref -/+ 100 mV)
* the integrators have no dc path, so a bisection centres the i integrator in each case
* at zero input it moves the stimulus level, as the noise bench does, and with an input it moves ibal
* four more hold a full-scale input with the integrator at the channel's largest swing,
* 130 mV a side, which is beyond the plan's 100 mV because a step lands up to 1.5 clocks after its decision
set stimulus = 0.6
set swing = 0.26
foreach case mid hi lo hi_up hi_down lo_up lo_down
  set source = ibal
  set centre = 0
  set span = 250e-9
  set target = 0
  alter vs dc = $stimulus
  alter ibal dc = 0
  alter iel dc = 0
  set tag = ""
  strcmp other $case mid
  if $other = 0
    set source = vs
    set centre = 0.6
    set span = 0.06
  end
  strcmp other $case hi
  if $other = 0
    alter iel dc = -100n
    set tag = "_hi"
  end
  strcmp other $case lo
  if $other = 0
    alter iel dc = 100n
    set tag = "_lo"
  end
  strcmp other $case hi_up
  if $other = 0
    alter iel dc = -100n
    set target = $swing
    set tag = "_hi_up"
  end
  strcmp other $case hi_down
  if $other = 0
    alter iel dc = -100n
    let target = -$swing
    set target = "$&target"
    set tag = "_hi_down"
  end
  strcmp other $case lo_up
  if $other = 0
    alter iel dc = 100n
    set target = $swing
    set tag = "_lo_up"
  end
  strcmp other $case lo_down
  if $other = 0
    alter iel dc = 100n
    let target = -$swing
    set target = "$&target"
    set tag = "_lo_down"
  end

  * bisection while either end is railed, false position once both are within 300 mV
  * vectors are kept in variables because every op opens a new plot
  let low = -$span
  set low = "$&low"
  set high = $span
  let level = $centre + ($low)
  alter $source dc = $&level
  op
  let dm = v(xafe.intp_i) - v(xafe.intn_i) - ($target)
  set dmlow = "$&dm"
  let level = $centre + $high
  alter $source dc = $&level
  op
  let dm = v(xafe.intp_i) - v(xafe.intn_i) - ($target)
  set dmhigh = "$&dm"
  let across = dm * ($dmlow)
  set middle = 0
  if across < 0
    set done = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
      if $done = 0
        let middle = ($low + $high) / 2
        if abs($dmlow) < 0.3
          if abs($dmhigh) < 0.3
            let middle = $low - ($dmlow) * ($high - ($low)) / ($dmhigh - ($dmlow))
          end
        end
        set middle = "$&middle"
        let level = $centre + middle
        alter $source dc = $&level
        op
        let dm = v(xafe.intp_i) - v(xafe.intn_i) - ($target)
        if abs(dm) < 2e-3
          set done = 1
        end
        let same = dm * ($dmlow)
        if same > 0
          set low = $middle
          set dmlow = "$&dm"
        else
          set high = $middle
          set dmhigh = "$&dm"
        end
      end
    end
  end

  * operating point of the case, the stimulus level kept for the full-scale cases
  let level = $centre + $middle
  alter $source dc = $&level
  strcmp other $case mid
  if $other = 0
    set stimulus = "$&level"
  end
  op
  let dm_mv = 1000 * (v(xafe.intp_i) - v(xafe.intn_i))
  let cm_mv = 1000 * (v(xafe.intp_i) + v(xafe.intn_i)) / 2
  let vtia_mv = 1000 * (v(vtia) - v(vref))
  let vcm_mv = 1000 * v(xafe.vcm)
  let balance_na = 1e9 * @ibal[dc]
  echo -n int_dm$tag
  echo _mv = $&dm_mv
  echo -n int_cm$tag
  echo _mv = $&cm_mv
  echo -n vcm$tag
  echo _mv = $&vcm_mv
  echo -n vtia_offset$tag
  echo _mv = $&vtia_mv
  echo -n balance$tag
  echo _na = $&balance_na
  let miss_mv = dm_mv - 1000 * ($target)
  if abs(miss_mv) > 20
    echo "case $case: i integrator more than 20 mV off its target, no margins given"
  else
    * psp gives pmos quantities as magnitudes, and below threshold the margin is taken against 4 kT/q
    * the instance names are the schematic's, so once the core is drawn this bench needs --schematic
    let worst = 1e6
    foreach dev xnb xft xta xtb xma xmb xca xcb xqa xqb xqc xqd xtc1 xtc2 xc1 xc2 xc3 xc4
      let vds = 1000 * @n.xafe.xcore.xmi.{$dev}.nsg13_lv_nmos[vds]
      let vdsat = 1000 * @n.xafe.xcore.xmi.{$dev}.nsg13_lv_nmos[vdss]
      let vgt = 1000 * @n.xafe.xcore.xmi.{$dev}.nsg13_lv_nmos[vgt]
      set device = $dev$tag
      let margin = vds - vdsat
      if vgt < 0
        let margin = vds - $kt4_mv
      end
      if margin < worst
        let worst = margin
      end
      echo -n $device
      echo _vds_mv = $&vds
      echo -n $device
      echo _vdsat_mv = $&vdsat
      echo -n $device
      echo _vgt_mv = $&vgt
      echo -n $device
      echo _margin_mv = $&margin
    end
    foreach dev xpb xpm xla xlb xpd
      let vds = 1000 * @n.xafe.xcore.xmi.{$dev}.nsg13_lv_pmos[vds]
      let vdsat = 1000 * @n.xafe.xcore.xmi.{$dev}.nsg13_lv_pmos[vdss]
      let vgt = 1000 * @n.xafe.xcore.xmi.{$dev}.nsg13_lv_pmos[vgt]
      set device = $dev$tag
      let margin = vds - vdsat
      if vgt < 0
        let margin = vds - $kt4_mv
      end
      if margin < worst
        let worst = margin
      end
      echo -n $device
      echo _vds_mv = $&vds
      echo -n $device
      echo _vdsat_mv = $&vdsat
      echo -n $device
      echo _vgt_mv = $&vgt
      echo -n $device
      echo _margin_mv = $&margin
    end
    foreach dev xka xkb xkc xkd
      let vds = 1000 * @n.xafe.xcore.xii.{$dev}.nsg13_lv_pmos[vds]
      let vdsat = 1000 * @n.xafe.xcore.xii.{$dev}.nsg13_lv_pmos[vdss]
      let vgt = 1000 * @n.xafe.xcore.xii.{$dev}.nsg13_lv_pmos[vgt]
      set device = $dev$tag
      let margin = vds - vdsat
      if vgt < 0
        let margin = vds - $kt4_mv
      end
      if margin < worst
        let worst = margin
      end
      echo -n $device
      echo _vds_mv = $&vds
      echo -n $device
      echo _vdsat_mv = $&vdsat
      echo -n $device
      echo _vgt_mv = $&vgt
      echo -n $device
      echo _margin_mv = $&margin
    end
    echo -n worst_margin$tag
    echo _mv = $&worst
  end
end
.endc
.end
