* morrow_quad cascode headroom: Vds above Vdsat of every cascode device, awake at code 16

.include spice/morrow_quad.spice
.include tb/surroundings.spice
VPD pd_drive 0 0

* The node A cascode (Z2 of the first conveyor) is also taken at the low peak of the 20 uA swing.
.control
save all @n.xdut.xccii1.xmz2c.nsg13_lv_nmos[vds] @n.xdut.xccii1.xmz2c.nsg13_lv_nmos[vdss]
op
let worst = 1
let worst_load = 1
set pmos = ( xccii1.xmpc1 xccii1.xmpc2 xccii2.xmpc1 xccii2.xmpc2 xout.xmpc1 xout.xmpc2 )
foreach device $pmos
  let margin = @n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss]
  if margin < worst_load
    let worst_load = margin
  end
end
set nmos = ( xccii1.xmxc xccii1.xmz1c xccii1.xmz2c xccii2.xmxc xccii2.xmz1c xccii2.xmz2c xout.xmsc xout.xmoc )
foreach device $nmos
  let margin = @n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
  end
end
set pmos = ( xccii1.xmxpc xccii1.xmz1pc xccii1.xmz2pc xccii2.xmxpc xccii2.xmz1pc xccii2.xmz2pc xout.xmspc xout.xmopc )
foreach device $pmos
  let margin = @n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
  end
end
let load_margin_mv = 1000*worst_load
let branch_margin_mv = 1000*worst
echo "load_margin_mv = $&load_margin_mv"
echo "branch_margin_mv = $&branch_margin_mv"

tran 1n 1.2u 0.8u
let peak = @n.xdut.xccii1.xmz2c.nsg13_lv_nmos[vds] - @n.xdut.xccii1.xmz2c.nsg13_lv_nmos[vdss]
let node_a_peak_margin_mv = 1000*vecmin(peak)
echo "node_a_peak_margin_mv = $&node_a_peak_margin_mv"
.endc
