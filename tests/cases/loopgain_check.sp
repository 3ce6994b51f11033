Tian probe check on a two-pole loop with a known phase margin
* Run with: ngspice -b tests/cases/loopgain_check.sp
*
* T(s) = 1000 / (1 + s R1 C1) * RL / (R2 + RL) / (1 + s (R2 || RL) C2), so T(0) = 500 with poles at
* 1.001 kHz and 499.7 kHz. By hand |T| = 1 at 393.3 kHz and the margin is
* 180 - atan(393.3 / 1.001) - atan(393.3 / 499.7) = 51.94 deg.
* The break has 1 kOhm and C2 on the driven side and RL on the other, so a single voltage or current
* injection would be off. The deck must print margin_deg = 51.9 and crossover_khz = 393.

* loop
E1 n1 0 0 fb 1000
R1 n1 n2 1k
C1 n2 0 159n
E2 n3 0 n2 0 1
R2 n3 out 1k
C2 out 0 637p
RL fb 0 1k

* probe, driven side first, as in tb/stability.sp
VLOOP out fb 0 AC 0
ILOOP 0 out 0 AC 0

.control
alter vloop acmag = 1
ac dec 40 10 100meg
let vp = v(out)
let ip = i(vloop)
set voltage_run = $curplot
alter vloop acmag = 0

alter iloop acmag = 1
ac dec 40 10 100meg
alter iloop acmag = 0
let vp1 = {$voltage_run}.vp
let ip1 = {$voltage_run}.ip
let vp2 = v(out)
let ip2 = i(vloop)

let loop_gain = -1/(1 - 1/(2*(ip1*vp2 - vp1*ip2) + vp1 + ip2))
let loop_gain_mag = mag(loop_gain)
let loop_gain_phase = cph(loop_gain)*180/pi
let above = loop_gain_mag ge 1
let last = length(above) - 1
let crossings = mean(abs(above[1,last] - above[0,last-1]))*last
echo "crossings = $&crossings"

meas ac crossover when loop_gain_mag=1 cross=last
meas ac crossover_phase find loop_gain_phase at=crossover
let margin = 180 + crossover_phase
let margin = margin - 360*floor((margin + 180)/360)
let crossover_khz = crossover/1e3
echo "margin_deg = $&margin"
echo "crossover_khz = $&crossover_khz"
.endc
.end
