* morrow_quad stability: phase margin of every feedback loop by Tian's method

* The probed copy keeps the macro's name, so that the surroundings instantiate it in place of
* spice/morrow_quad.spice, which must not be included here. Keep its wiring in step with that file.
.subckt morrow_quad VDD VSS IREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IIN IOUT

* bias and VCM, probe between VCM and VCMFB
XBIAS IREF PD VBN VBP VBPC VBPL VCM VCMFB VDD VSS IIN A EN quad_bias
VLOOPVCM VCM VCMFB 0 AC 0
ILOOPVCM VSS VCM 0 AC 0

* first conveyor, probe between X1 and FB
XCCII1 VCM IIN FB1 S A VBN VBP VBPC VBPL VDD VSS ccii_do
VLOOPX1 IIN FB1 0 AC 0
ILOOPX1 VSS IIN 0 AC 0

* R and C at node A
XTRIM A X2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS trim_bank
XCAP A VSS X2 quad_cap

* second conveyor, probe between X2 and FB
XCCII2 VCM X2 FB2 S S VBN VBP VBPC VBPL VDD VSS ccii_do
VLOOPX2 X2 FB2 0 AC 0
ILOOPX2 VSS X2 0 AC 0

* output mirror, probe between S and FB
XOUT S IOUT VCM FBS VBN VBP VBPC VBPL VDD VSS EN out_mirror
VLOOPMIRROR S FBS 0 AC 0
ILOOPMIRROR VSS S 0 AC 0
.ends morrow_quad

.include tb/surroundings.spice
.param code=16

VPD pd_drive 0 0

* Each probe is a 0 V source from the driven node to the gate that closes the loop, with a current
* source into the driven node. vp is taken at the driven node and ip is the current through the
* series source. With these signs the formula gives a return ratio whose phase starts near 0 deg for
* negative feedback, as tests/cases/loopgain_check.sp confirms on a loop with a known margin.
.control
alter iexc acmag = 0

* loops and the driven node of each break
set loops = ( x1 x2 vcm mirror )
set nodes = ( iin xdut.x2 xdut.vcm xdut.s )
let index = 1

foreach loop $loops
  set node = $nodes[$&index]
  let index = index + 1

  * voltage injection
  alter v.xdut.vloop$loop acmag = 1
  ac dec 40 1k 10g
  let vp = v($node)
  let ip = i(v.xdut.vloop$loop)
  set voltage_run = $curplot
  alter v.xdut.vloop$loop acmag = 0

  * current injection
  alter i.xdut.iloop$loop acmag = 1
  ac dec 40 1k 10g
  alter i.xdut.iloop$loop acmag = 0
  let vp1 = {$voltage_run}.vp
  let ip1 = {$voltage_run}.ip
  let vp2 = v($node)
  let ip2 = i(v.xdut.vloop$loop)

  * return ratio and unity-gain crossings
  let loop_gain = -1/(1 - 1/(2*(ip1*vp2 - vp1*ip2) + vp1 + ip2))
  let loop_gain_mag = mag(loop_gain)
  let loop_gain_phase = cph(loop_gain)*180/pi
  let above = loop_gain_mag ge 1
  let last = length(above) - 1
  let crossings = mean(abs(above[1,last] - above[0,last-1]))*last
  echo -n $loop
  echo "_crossings = $&crossings"

  * A loop that never reaches unity gets no margin, and with more than one crossing the last one is
  * reported. A resonance in the return ratio can carry the unwrapped phase up instead of down, so the
  * margin is wrapped into -180 to 180 deg (a raw 295 deg reads as -65 deg).
  if crossings > 0
    meas ac crossover when loop_gain_mag=1 cross=last
    meas ac crossover_phase find loop_gain_phase at=crossover
    let margin = 180 + crossover_phase
    let margin = margin - 360*floor((margin + 180)/360)
    let crossover_mhz = crossover/1e6
    echo -n $loop
    echo "_margin_deg = $&margin"
    echo -n $loop
    echo "_crossover_mhz = $&crossover_mhz"
  end
end
.endc
