* morrow_quad headroom record: Vds above Vdsat of every cascode, every device under one, the tails and the VCM follower

.include spice/morrow_quad.spice
.include tb/surroundings.spice
VPD pd_drive 0 0

* The trim code comes from --at trim_code=N and is set after the surroundings' own default.
.param code={trim_code}

.control
* devices by group, as schematic paths and as printed names
set pmos_paths = ( xccii1.xmt xccii2.xmt xout.xmt xccii1.xm1 xccii1.xm2 xccii2.xm1 xccii2.xm2 xout.xm1 xout.xm2 xccii1.xmpc1 xccii1.xmpc2 xccii2.xmpc1 xccii2.xmpc2 xout.xmpc1 xout.xmpc2 xccii1.xmxp xccii1.xmz1p xccii1.xmz2p xccii2.xmxp xccii2.xmz1p xccii2.xmz2p xout.xmsp xout.xmop xccii1.xmxpc xccii1.xmz1pc xccii1.xmz2pc xccii2.xmxpc xccii2.xmz1pc xccii2.xmz2pc xout.xmspc xout.xmopc xbias.xmp5 xbias.xmp5c )
set pmos_names = ( xccii1_xmt xccii2_xmt xout_xmt xccii1_xm1 xccii1_xm2 xccii2_xm1 xccii2_xm2 xout_xm1 xout_xm2 xccii1_xmpc1 xccii1_xmpc2 xccii2_xmpc1 xccii2_xmpc2 xout_xmpc1 xout_xmpc2 xccii1_xmxp xccii1_xmz1p xccii1_xmz2p xccii2_xmxp xccii2_xmz1p xccii2_xmz2p xout_xmsp xout_xmop xccii1_xmxpc xccii1_xmz1pc xccii1_xmz2pc xccii2_xmxpc xccii2_xmz1pc xccii2_xmz2pc xout_xmspc xout_xmopc xbias_xmp5 xbias_xmp5c )
set pmos_groups = ( 0 0 0 1 1 1 1 1 1 2 2 2 2 2 2 3 3 3 3 3 3 3 3 4 4 4 4 4 4 4 4 9 8 )
set nmos_paths = ( xccii1.xmxn xccii1.xmz1n xccii2.xmxn xccii2.xmz1n xccii2.xmz2n xout.xmsn xout.xmon xccii1.xmxc xccii1.xmz1c xccii2.xmxc xccii2.xmz1c xccii2.xmz2c xout.xmsc xout.xmoc xccii1.xmz2n xccii1.xmz2c xbias.xmf1 xbias.xmf3 )
set nmos_names = ( xccii1_xmxn xccii1_xmz1n xccii2_xmxn xccii2_xmz1n xccii2_xmz2n xout_xmsn xout_xmon xccii1_xmxc xccii1_xmz1c xccii2_xmxc xccii2_xmz1c xccii2_xmz2c xout_xmsc xout_xmoc xccii1_xmz2n xccii1_xmz2c xbias_xmf1 xbias_xmf3 )
set nmos_groups = ( 5 5 5 5 5 5 5 6 6 6 6 6 6 6 7 7 8 8 )
set groups = ( tail pair pair_cascode source source_cascode sink sink_cascode node_a follower follower_tail_lower )

* The follower's tail is a self-cascode: its lower device (xbias.xmp5) runs below Vdsat by design,
* so it has a group of its own, and the tail's own margin is that of xbias.xmp5c.

* Vds and Vdsat of each device through the transient
foreach device $pmos_paths
  save @n.xdut.{$device}.nsg13_lv_pmos[vds] @n.xdut.{$device}.nsg13_lv_pmos[vdss]
end
foreach device $nmos_paths
  save @n.xdut.{$device}.nsg13_lv_nmos[vds] @n.xdut.{$device}.nsg13_lv_nmos[vdss]
end
save v(xdut.vcm) @n.xdut.xbias.xmr.nsg13_lv_nmos[vgs] @n.xdut.xbias.xmf1.nsg13_lv_nmos[vgs]

* DC, then five periods of the 20 uA excitation after 2 us of settling
op
set dc_run = $curplot
tran 0.5n 3u 2u
set peak_run = $curplot

* worst of each group, starting above any real margin
let worst_dc = vector(10)*0 + 1e4
let worst_peak = vector(10)*0 + 1e4

* one line per device
let index = 1
foreach device $pmos_paths
  set name = $pmos_names[$&index]
  set group = $pmos_groups[$&index]
  let index = index + 1
  let dc = 1000*({$dc_run}.@n.xdut.{$device}.nsg13_lv_pmos[vds] - {$dc_run}.@n.xdut.{$device}.nsg13_lv_pmos[vdss])
  let peak = 1000*vecmin({$peak_run}.@n.xdut.{$device}.nsg13_lv_pmos[vds] - {$peak_run}.@n.xdut.{$device}.nsg13_lv_pmos[vdss])
  echo "{$name}_dc_mv = $&dc"
  echo "{$name}_peak_mv = $&peak"
  if dc < worst_dc[$group]
    let worst_dc[$group] = dc
  end
  if peak < worst_peak[$group]
    let worst_peak[$group] = peak
  end
end
let index = 1
foreach device $nmos_paths
  set name = $nmos_names[$&index]
  set group = $nmos_groups[$&index]
  let index = index + 1
  let dc = 1000*({$dc_run}.@n.xdut.{$device}.nsg13_lv_nmos[vds] - {$dc_run}.@n.xdut.{$device}.nsg13_lv_nmos[vdss])
  let peak = 1000*vecmin({$peak_run}.@n.xdut.{$device}.nsg13_lv_nmos[vds] - {$peak_run}.@n.xdut.{$device}.nsg13_lv_nmos[vdss])
  echo "{$name}_dc_mv = $&dc"
  echo "{$name}_peak_mv = $&peak"
  if dc < worst_dc[$group]
    let worst_dc[$group] = dc
  end
  if peak < worst_peak[$group]
    let worst_peak[$group] = peak
  end
end

let index = 0
foreach group $groups
  let dc = worst_dc[index]
  let peak = worst_peak[index]
  let index = index + 1
  echo "worst_{$group}_dc_mv = $&dc"
  echo "worst_{$group}_peak_mv = $&peak"
end

* VCM against its replica: both hang from one gate, so the offset is the difference of their VGS
let vcm_offset_mv = 1000*({$dc_run}.@n.xdut.xbias.xmr.nsg13_lv_nmos[vgs] - {$dc_run}.@n.xdut.xbias.xmf1.nsg13_lv_nmos[vgs])
echo "vcm_offset_mv = $&vcm_offset_mv"

* VCM against the supply, from the ends of its range
alterparam vdd = 1.08
reset
op
let vcm_low = v(xdut.vcm)
set vcm_low = $&vcm_low
alterparam vdd = 1.32
reset
op
let vcm_supply_slope = (v(xdut.vcm) - $vcm_low)/0.24
echo "vcm_supply_slope = $&vcm_supply_slope"
.endc
