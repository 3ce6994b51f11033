* sg13_lv device check: threshold and body effect at the corner in build/devices/corner.spice
.include corner.spice

VD d 0 0.6
VG g 0 0.5
VB b 0 0
XMN d g 0 b sg13_lv_nmos w=10u l=1u ng=1
VDP dp 0 0.6
VGP gp 0 0.7
VBP bp sp 0
VSP sp 0 {vdd}
XMP dp gp sp bp sg13_lv_pmos w=10u l=1u ng=1

.control
* model threshold at 0 and 0.4 V source-bulk bias, for short and long channels
foreach length 0.13u 0.5u 1u 2u
  alter @n.xmn.nsg13_lv_nmos[l] = $length
  alter @n.xmp.nsg13_lv_pmos[l] = $length
  foreach vsb 0 0.4
    alter vb dc = -$vsb
    alter vbp dc = $vsb
    op
    let vtn = @n.xmn.nsg13_lv_nmos[vth]
    let vtp = @n.xmp.nsg13_lv_pmos[vth]
    echo "l=$length vsb=$vsb vtn=$&vtn vtp=$&vtp"
  end
end
.endc
.end
