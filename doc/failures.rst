Design failures
===============

Each entry is a failure met while designing morrow-quad, with its cause and the fix now in the
sources. Every figure is from the schematic, at the typical corner unless stated. The early ones
come from ngspice runs of the cells by hand while designing, whose decks were not kept; the
corner table comes from ``signoff sim signoff/morrow_quad.toml BENCH --corner CORNER`` on each
variant, and the figures of the cells now in the sources from ``signoff run
signoff/morrow_quad.toml``. The entries from "Load cascodes in triode at the fast corner" on come
from ``signoff sim signoff/morrow_quad.toml BENCH --corner CORNER --samples 0`` (and the crossing
configuration, crossings/morrow_quad.toml) run in a scratch copy of the project on variant netlists
of the schematics, and from block decks of ccii_do with ideal bias sources. Those variant netlists
and block decks were not kept. Figures of a variant are from the schematic.

Thresholds lower than the plan assumed
--------------------------------------

The plan assumed an LV threshold near 0.45 V at tt and 0.55 V at ss and -40 C, with about 0.05 V of
body effect at 0.4 V. The device deck (``make devices``, tb/devices.sp) gives the kit's own model
threshold:

===================  ==========  ==========  ==========  ==========
device, L            tt, 0 V     tt, 0.4 V   ss, 0 V     ss, 0.4 V
===================  ==========  ==========  ==========  ==========
sg13_lv_nmos, 0.13u  0.418       0.454       0.486       0.520
sg13_lv_nmos, 1u     0.220       0.261       0.305       0.345
sg13_lv_pmos, 0.13u  0.412       0.465       0.519       0.571
sg13_lv_pmos, 1u     0.354       0.416       0.428       0.488
===================  ==========  ==========  ==========  ==========

The columns give the source-bulk bias. Long devices sit far below the plan's figure because of the
kit's reverse short-channel effect, and the body effect is 0.04 V (NMOS) and 0.06 V (PMOS). We kept
the PMOS input pair and VCM near 0.40 V. The transmission gates still have about 0.15 V of overdrive
at the slow corner, so the switch-node budget of the plan holds with room. The pair's bulk is tied
to its tail, which keeps the tail device in saturation at 1.08 V.

Single-stage conveyor with a large X resistance
-----------------------------------------------

The first ccii_do mirrored the Y-side pair current straight into the X and Z sinks. Its X resistance
is two over the pair's gm, 6.1 kOhm, as large as R itself, and the X swing through the finite output
resistance left a 2.5 % copy error at DC. A current-mirror follower cannot do better than
(gm/Id) times the sink current over two. ccii_do became a two-stage follower, so X sits at about
40 Ohm at DC.

Miller capacitor at X steals signal current
-------------------------------------------

With a Miller capacitor from X to the first-stage output, the current through the capacitor leaves
X but never reaches the Z copies. The Z to X current ratio peaked at up to 28 near 90 MHz and was
1.13 at 20 MHz for every size tried, with or without a nulling resistor. The capacitor now returns
to the source of the first-stage load cascode, a low-impedance node that hardly moves (cascode
compensation), so X only sees it as load. The ratio is 1.004 at 5 MHz and 1.04 at 20 MHz.

Macro oscillating at 108 MHz
----------------------------

The first whole macro oscillated from a quiet start, with S swinging 0.6 V. Three causes were
found by opening one loop at a time:

* out_mirror had a 0.6 pF compensation capacitor, so its loop crossed over near 260 MHz with a
  negative margin. It now has the 2.4 pF of ccii_do.
* The flipped-voltage follower had both of its nodes at high impedance and a margin near zero. A
  1.35 pF Miller capacitor with a 4.2 kOhm nulling resistor across the shunt device, and 30 uA in
  that device, give it 88 degrees.
* With every loop stable on its own, the macro still oscillated through the shared NMOS cascode
  line VBN. The load cascodes carry the compensation current, and their gates couple it into VBN,
  which fed back into every other block. VBN, VBP and VBPC now have 2 pF of decoupling each.

Bias lines out of range
-----------------------

The first weak diodes for the cascode lines were far too weak: VBPC came out at 0.05 V and VBN at
0.82 V, which put the NMOS cascodes in the triode region. The diodes were resized (VBPC leaves the
PMOS sources 0.25 V, VBN is set as below).

Distortion from the node A cascode
----------------------------------

THD at 20 uA was -42.5 dBc, mostly the second harmonic. Node A swings about 90 mV around VCM, and
with VBN at 0.59 V both the Z12 sink and its cascode sat at the edge of saturation at one peak of
the swing. Moving VBN by 70 mV either way made it worse, so the headroom was the limit, not the
split. The NMOS sinks, loads and cascodes were widened from 8 um to 16 um, which lowers their
saturation voltage, and VBN was set for the least distortion. THD is now -50 dBc at tt. The optimum
is narrow, and at the fast corner (-29.9 dBc) the same cascode runs out of room again.

Slow supply deck
----------------

The supply deck first forced a 1 ns maximum step and took 35 s. The excitation's sine already
limits the step, so the deck now lets ngspice choose it and takes 3 s for the same mean current.

Fast corner: gain at 20 MHz, THD and trim range
-----------------------------------------------

In the first cut three rows were missed at the fast corner on the schematic: gain_high (1.266),
thd (-29.9 dBc) and trim_margin (code 31). gain_high was also close at tt (1.119 against 1.12).

The gain rose towards 20 MHz because each two-stage loop returned its compensation current into
the source of the load cascode, and that node is not a perfect ground. At 20 MHz the Z11 copy of
Iin is 1.040 times Iin and the output mirror passes 1.045 times what reaches S (tt, code 15, gates
near 5 %, from an AC run with 0 V sources in the Z outputs). The error grew with the compensation
capacitor and fell with the load cascode's gm.

Three variants of the first cut's cells were simulated with the trim, thd, gain and stability
benches at all three corners (the third without trim and thd). Each is recorded here as an attempt
on these rows. None met all of them, and each lost gain_high at tt, so the first cut kept the
first row of the table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Codes (slow, tt, fast)
     - THD, dBc (tt, fast)
     - gain_max (tt, fast)
     - x1 margin, deg (fast)
   * - first cut: VBN from a weak diode, gates near 10 %
     - 3, 14, 31
     - -50.3, -29.9
     - 1.119, 1.266
     - 58
   * - VBN from a replica cascode on 15 kOhm, load cascodes 4 um, gates near 5 %
     - 5, 13, 23
     - -46.9, -42.4
     - 1.132, 1.210
     - 32
   * - the same with 60 um compensation capacitors
     - not run
     - not run
     - 1.173, 1.333
     - 61
   * - VBN replica with 16 um load cascodes, gates near 5 %
     - 5, 14, 26
     - -45.8, -35.9
     - 1.139, 1.188
     - 69

The gates near 5 % also add junction capacitance at the X2 end, which alone raised gain_max at tt
from 1.119 to 1.129. With those gates, a smaller output mirror capacitor (1.2 pF) lowers gain_max
at tt to 1.111 but leaves the mirror loop 34 degrees of margin at fast. The fast corner also showed about 6 degrees
more lead at 5 MHz than its 19 % lower RC explains. The next entry finds its cause and replaces
these variants.

Load cascodes in triode at the fast corner
------------------------------------------

The three misses above had one cause. The first-stage load cascodes of both conveyors and of
out_mirror took their gate from VBN, a weak diode that does not follow the sinks' gate G. In a
ccii_do block deck at ff, 1.32 V and 85 C, G sits at 0.302 V and the cascode's source at 0.212 V, so
the cascode has 87 mV less Vds than its Vdsat. The cascode-compensation current then reaches G
through a device in triode, and Iz/Ix is 1.010 at +2 degrees at 5 MHz and 1.118 at 20 MHz. Moving
that gate 150 mV lower in the block deck restores 1.005 and 1.040.

Two saturated NMOS do not fit under G at the fast corner, so a lower gate line alone trades one
problem for another. We recorded three attempts before changing the topology:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Load-cascode line from a replica cascode on a 6 kOhm rppd, so the load mirror's drain sits near 70 mV at every corner
     - Cascodes saturated at fast (71 mV of margin), but the load mirror runs in triode at every
       corner and takes part of the compensation current. X1 margin fell from 83 to 62 degrees at tt,
       gain_high rose to 1.133 at tt and 1.143 at fast, and THD was -43 dBc at tt with the sinks' own
       line lowered as well.
   * - The same line with the load mirror's drain near 95 mV
     - X1 margin back to 74 degrees at tt, gain_high 1.125 at tt and 1.129 at fast, but the load
       cascode kept only 35 mV (7 mV with the drain near 110 mV) above Vdsat at fast.
   * - Load mirror and cascodes three times wider (48 um), for less Vdsat
     - gain_high 1.143 at tt and 1.147 at fast, because of the added capacitance at G and D2.

The fix cascodes the input pair instead. XMPC1 and XMPC2 are PMOS cascodes on the pair's drains,
in the pair's own TAIL well, and the compensation capacitor returns to P1, the source of XMPC1.
The load is a plain NMOS mirror at the sinks' density, so nothing is stacked under G. Their gate
line VBPL is a quarter of VCM, which keeps the pair about 0.25 V out of triode at every corner
(a tap of the VCM resistor string at 0.30 V first left the pair with 80 mV and THD at -45 dBc).
With 16 um by 0.5 um cascodes the loop gain showed a resonance near 100 MHz and three unity
crossings (X1 margin 25 degrees at tt). Cascodes of 32 um by 0.3 um, for more gm at P1, removed it.
VBN and VBPC now come from replicas of the sink and source cascodes, each on an rppd that sets the
protected device's drain voltage (sinks at about 0.18 V, PMOS sources at about 0.2 V).

Output mirror limit cycle through the shared lines
--------------------------------------------------

With VBPL taken from the VCM resistor string (about 7.5 kOhm), the function bench at tt and slow
read -58 degrees and the wake bench found Iout unsettled. After PD fell, out_mirror went into a
limit cycle near 130 MHz with S swinging from 0.09 to 0.67 V and G falling to 0 V, although its
small-signal margin was 91 degrees. Holding VBPL, or the mirror's VCM input, with an ideal source
removed it, so the loop closed through the shared lines. VBPL now comes from a 20 uA divider of
VCM with 2.9 pF. That cured tt and slow, but the crossing of ff transistors with wcs passives at
27 C still read -62 degrees, so VCM also has 2 pF of its own. Every corner and crossing now reads
within 0.6 degree of -90 in the function bench, and the VCM loop keeps at least 78 degrees.

Gain at 20 MHz from the compensation current
--------------------------------------------

Each conveyor's Z copies miss the current that the compensation capacitor takes from X, and that
error grows as the square of frequency. In a ccii_do block deck at tt, Iz/Ix at 20 MHz is 1.025
with 1.7 pF, 1.012 with 0.6 pF and 1.002 with none. Three blocks in the path give the macro's
gain_high. We tried three ways to lower it:

* ccii_do's capacitor at 1.6 pF and 1.2 pF (out_mirror's as well): gain_high 1.111 and 1.098 at
  fast, but X1 margin 55 and 36 degrees at fast and a mirror loop with three crossings.
* Half the tail current with 0.85 pF, for the same unity-gain frequency: X1 margin 30 degrees at
  fast.
* Sinks twice as wide, for more gm: gain_high rose to 1.17 at tt, from the added capacitance at G.

The sources kept 1.7 pF in ccii_do and 2.4 pF in out_mirror at this point (out_mirror's later went
to 1.1 pF, in the next entry). gain_high was met at every corner
(1.103 at fast, schematic) but only 0.2 % from the limit at the crossing of fast, 85 C and 1.08 V
(1.118), and the budget's target of 1.05 is not reached.

Gain at 20 MHz on the extracted core
------------------------------------

With ccii_do, trim_bank and quad_cap extracted, gain_high rose from 1.103 to 1.124 at the fast
corner (``signoff run signoff/morrow_quad.toml``). Simulating one extracted block at a time with the
rest as schematics put 1.4 % of the rise on ccii_do and 1.0 % on trim_bank. ccii_do's capacitor
at 1.35 pF brought it to 1.119 but X1 kept only 47 degrees at fast. A nulling resistor in series
with it (0.6 to 1.2 kOhm) took X1 below 35 degrees. The output mirror's capacitor alone at 1.2 pF
gave 1.118, and with the mirror's S and IOUT branches at 60 uA as well it gives 1.116 with 65
degrees in the mirror loop (supply current 712 uA at tt). The sources keep the 60 uA branches, and
the capacitor went to 1.1 pF later, as below. Shorter G and
D2 routes in ccii_do's layout then brought the fast corner to 1.111.

The crossing runs (doc/crossings.rst) found the gain highest at fast transistors and passives,
85 C and 1.08 V: 1.1216 against 1.12. That case is now the own row gain_high_low_supply. The
output mirror's capacitor at 1.0 pF gave 1.1199 with the mirror loop at 57 degrees at fast, and at
0.85 pF 1.1183 with 49 degrees, both below the 60 degrees the loops are designed for. Two changes
together mend it: trim_bank's taps moved to a Metal5 line with Metal1 straps between units, which
cut the resistor chain's capacitance to the supplies from 72 to 54 fF (1.1201), and the mirror's
capacitor at 1.1 pF, which keeps 62 degrees at fast (1.1193). The same row printed at ss
transistors with bcs passives and 1.08 V reads 1.1236, and stands in signoff/pending.

Trim gates and the slow end of the range
----------------------------------------

With the gates near 10 % of their segment at tt, the slow corner chose code 3, and R at code 31
over R at code 0 was 1.615 at slow against 2.0 for the resistors alone (trim_bank block deck,
extracted), because the on gates add about 24 % of the switched units there. Gates 2.5 times
wider gave code 5 at slow but raised gain_high to 1.117 at fast, through their junction capacitance
at X2. Putting the LSB segment at the fixed part's end and the MSB at X2 made the steps 3.2 to
4.2 degrees. Gates 2 times wider gave gain_high 1.123 at the crossing of fast, 85 C and 1.08 V. The
sources use gates 1.5 times wider: code 4 at slow, 13 at tt and 23 at fast, and gain_high at most
1.118 at every corner and crossing.

Node A cascode at the signal peak
---------------------------------

Node A swings about 90 mV around VCM at 20 uA. At its low peak the Z12 cascode of the first
conveyor has less Vds above its Vdsat than the 50 mV of the cascode-bias budget. The sinks' drain
voltage, set by the VBN replica's resistor, trades that margin against THD:

===================  =======================  =======================
VBN resistor         node A peak margin, mV   THD, dBc (tt, fast)
===================  =======================  =======================
13 kOhm (50 um)      45 to 51                 -44.7, -41.2
16 kOhm (61 um)      15 to 22                 -51.3, -44.9
18 kOhm (70 um)      -11 to -5                -57.5, -49.0
===================  =======================  =======================

THD is a row of the specification and the peak margin is a budget of ours, so the sources keep
18 kOhm, and the node A cascode runs near Vdsat at the low peak. ``make cascode`` prints this
margin, with the DC margin of every other cascode, on the schematic at tt, fast and the crossings.
It is not a row of the sign-off configuration, because it probes devices by their schematic names,
which the extracted netlists renumber.
A higher VCM would give node A more room but takes it from the pair's tail at 1.08 V.

Model pole from the bank's resistance alone
-------------------------------------------

The first model bench took R(code) as the real part of trim_bank's series impedance at 5 MHz and
Rx2 as the real part of X2's impedance, with C and Cz12 from their own block runs. At tt the model
read -89.54 degrees at code 13 where the transistors read -90.57, 1.03 degrees apart against the
1.5 allowed (``signoff sim signoff/morrow_quad.toml model --corner tt``, core extracted). An AC run
of the macro with sense sources at node A showed why: X2's impedance rises with frequency (97 +
j57 Ohm at 5 MHz) and the bank's distributed capacitance makes its series part look inductive (+j63
Ohm at code 13), so the low-pass branch lags by 45.5 degrees at the pole instead of 44.8. Taking
these into the pole through the complex node A admittance over-corrected, to -91.26 (0.69 degrees
apart), because the section's phase also follows the magnitude of the low-pass branch (Gz12 at node
A and the copy ratios). The bench now builds the section's phase at 5 MHz from the complex block
figures, as the non-ideal analysis of the section does, and sets R(code) so that the model's single
pole gives that phase. The model then agrees within 0.23 degrees at tt, 0.27 at slow and 0.23 at
fast, and the sum of the five bit steps gives every code within 0.12 %.

The first block deck held 32 trim banks, one for each code. Its operating point ran for more than
five minutes, where 2, 4 and 8 banks took 1.5, 3 and 7 s, so the deck now steps one bank through the
codes with alter, in 5 s.

Gain at 20 MHz with a low reference and supply
----------------------------------------------

With the core extracted and the code re-chosen, the highest gain from 0.5 to 20 MHz read 1.163 at
the fast corner with 1.08 V and 9 uA, and 1.146 at ss with bcs passives, 1.08 V and 9 uA (``signoff
sim signoff/morrow_quad.toml gain --corner fast --at vdd=1.08 --at iref=9e-6``, and the crossing
configuration at ss_bcs). An AC run of the macro with sense sources on each copy, at the fast case
and code 22, split the rise at 20 MHz into its parts: the first conveyor's copies peak by 4.4 %,
the output mirror by 1.9 %, and the second conveyor's copies, taken from the current that enters
trim_bank at node A, by 7.6 % with 5.9 degrees of lag. X2's input impedance is inductive (265 + j346
Ohm at 20 MHz), and the current that it puts into the capacitance on X2 (mostly the 1.7 pF
compensation MIM) comes back out of the X device, which the Z copies then follow. With an ideal
resistor in place of trim_bank the second conveyor's lag fell to 1.6 degrees, so most of it is the
bank's own distributed capacitance.

Three remedies were tried in scratch decks on the extracted core (variants of its netlist, not
kept), each at eleven combinations of corner, supply and reference with the code chosen again:

- A smaller compensation MIM in both conveyors (34 um down to 20 and 14 um) took the fast case to
  1.116 at 14 um, but the X1 loop's margin fell to -4 to +19 degrees at every corner.
- Twice the first-stage current in the second conveyor alone, with its MIM at 28 um, reached only
  1.131, for 80 uA more.
- A lead capacitor across the fixed part of R (0.6 and 0.8 pF) cancelled the lag at the fast end,
  but at wcs passives and low codes it over-cancelled: gain 0.897 at slow with 11 uA. Its time
  constant follows the fixed part's share of R, which is largest at the low codes that wcs
  passives choose.

The fix is a lead capacitor across the whole of R, from node A to X2, placed in quad_cap beside C as
a fifth MIM (0.263 pF at tt). Its time constant R Cp is RC times Cp/C, and the trim holds RC, so it
stays the same at every corner and code while Cp/C is a ratio of like MIMs. It cancels the bank's
lag and the middle of the second conveyor's, draws no current and leaves every loop's margin as it
was. The scratch decks gave 0.956 to 1.037 over the eleven cases with 0.28 pF. On the extracted
core, with the bias lines below, the fast case now reads 1.026 and the ss case 1.010 (``signoff
sim signoff/morrow_quad.toml gain --corner fast --at vdd=1.08 --at iref=9e-6``, and the crossing
configuration at ss_bcs).

Crossing centred by scaling R
-----------------------------

The first attempt at moving the crossing up by two codes shortened every rppd unit by 4.5 % (1.8 to
1.72 um, fixed part 31.8 to 30.56 um), so that R spans exactly 0.7 to 1.4 of a lower nominal R.
trim_bank's block row then failed at slow, with R31/R0 at 1.697 against at least 1.70
(``signoff run signoff/trim_bank.toml``), because the on gates' resistance did not scale with the
units. The fix shortens the fixed part alone, which widens the span with the gates counted
instead. At 2 x 30.0 um the codes were 5 at slow, 14 at tt and 25 at fast, but the crossings with
the reference at 11 uA put the slow corner at code 1 (``signoff sim signoff/morrow_quad.toml trim
--corner slow --at iref=11e-6``): VCM follows the reference, and at 1.08 V and -40 C a higher VCM
leaves the switches' NMOS side less overdrive, so the on gates take more of R. At 2 x 28.2 um
(3.70 kOhm against the switched units' 4.16 kOhm) the slow corner reads code 3 with 11 uA and 7 with
9 uA, and the highest code over the corners and crossings is 27 (ss with bcs passives at 9 uA).
R31/R0 reads 1.780 at slow and 2.029 at fast, against 1.70 to 2.05.

THD with a low reference
------------------------

After the gain fix, THD at 1.08 V and 9 uA read -39.5 dBc at the fast corner and -38.8 dBc at ss
with bcs passives (``signoff sim ... thd``). VCM comes from an rppd drop fed from IREF, so it falls
with both the reference and the bcs passives, to 0.296 V at the ss case, and node A's stack runs
out of room at the swing's low peak (0.207 V there). In scratch decks a longer VCM resistor string
gave -41.6 dBc at 0.328 V and -43.2 dBc at 0.362 V, a higher VBN alone -39.7 dBc, and an ideal
resistor in place of trim_bank changed nothing, so the gates are not the cause. The bias lines from
wide-swing replicas (next entry) bring the two cases to -42.4 and -41.6 dBc, inside the -40 dBc
limit, with own rows on the fast case. The target of -46 dBc there is not met; a VCM that follows a
replica of node A's NMOS stack instead of an rppd drop, with a wider input pair to give the tail
the room, is the remedy left open.

Bias lines from wide-swing replicas
-----------------------------------

VBPC and VBN came from a diode over a fixed rppd drop, which does not follow Vdsat: the PMOS sources
sat 5 to 61 mV below Vdsat at every corner and the sinks reached triode at the swing's peaks. Each
line now comes from a replica of the stack it protects, a source or sink copy in triode under a
wide-swing diode at the cascode's length (tb/cascode.sp, ``make cascode``). The VCM follower's
replica copies also moved about 25 % per volt of supply in plain NMOS mirrors, which moved VCM 0.18
V/V; self-cascode copies from a new line, VBV, bring it to 0.065 to 0.080 V/V. A one-unit tail
self-cascode kept only 23 mV at fast, and two units give 81 mV. With XMF1 and XMR at 16u/1u, VCM
sat 10 to 14 mV above its replica at fast and 1.32 V; at 8u/2u the offset is -6.9 to +5.2 mV. The
sources leaving triode take about 19 uA more, and VBV 10 uA (supply 740 uA at tt). Moving the PMOS
sources out of triode took the room from the IOUT cascode when the load sits at VDD/2 with 1.08 V
(-22 mV at the peak at fast_hot_low). Those figures are from the schematic of quad_bias with the
core extracted.

Wake-up kicks at the output
---------------------------

Holding IOUT off by switching only the output cascodes' gates left XMON's and XMOP's drains at the
rails, and at release they were recharged from IOUT: +25.7 uA, and +38.7 uA with wider switches
(scratch probe decks at tt). The output branch's current now runs into dump cascodes while EN is
low, so those drains keep their level. Letting the dump cascodes go on the same edge as EN coupled
the output cascodes' gate swing into the floating dump gates, which moved 0.15 to 0.29 V and kept
the current (+33 to +43 uA). The dump gates are now released about 20 to 40 ns after EN and pulled
to the rails by weak sources. wake_peak reads 19.4 uA at tt, 23.9 at slow and 19.5 at fast against
153, 84 and 132 uA before (``signoff sim signoff/morrow_quad.toml wake_peak``).

Operating point at slow under source stepping alone
---------------------------------------------------

With the wake-up sequence in quad_bias, source stepping alone missed the operating point at the
slow corner, and every one of the trim search's 32 AC runs fell back to a transient operating point
before the whole deck was repeated with gmin stepping: about 4 minutes for one search against 1
at tt. Taking the new sequencing devices out again did not restore it, so the failure is not one
device's. The simulation code now runs one operating point under source stepping alone before each
deck and takes gmin stepping at once where it fails, so the search at slow takes about 1.5 minutes
(``signoff sim signoff/morrow_quad.toml trim --corner slow``). The retry of a failed deck with gmin
stepping stays.

A model without the peaking
---------------------------

A single lag fitted to the 20 MHz rise put the model's gain at 0.5 MHz 0.044 too low, because part
of the rise is the copies' own peaking, which a constant gain can't carry. The model now has a
second-order peaking term fitted from the direct path's block figures, and the lag written as a
fixed time (as an inductance over R it spread 20 % over the codes). With the lead capacitor the
model carries Cp as well, from the current into quad_cap's B pin in the block run.

The output-copy fault and the model's agreement
-----------------------------------------------

The planted short output copy leaves the model's agreement with the transistors at 0.0134 (tt),
because the model's parameters come from the same faulty mirror block. The model bench therefore
also prints the model's own lowest gain at 0.5, 5 and 20 MHz, held by the own row model_gain_low at
the specification's 0.89, which the fault fails with 0.823.

THD at slow with the reference at 11 uA
---------------------------------------

``make crossings`` runs every macro bench with the reference at 9 and at 11 uA. At the slow corner
with 11 uA, THD reads -35.7 dBc against -40 dBc (``signoff sim signoff/morrow_quad.toml thd --corner
slow --at iref=11e-6``). VCM is an rppd drop fed from IREF, so it rises with the reference and with
the wcs passives, to 0.431 V there against 0.357 V with 9 uA, and at 1.08 V and -40 C the trim
switches' NMOS side then has too little overdrive. The same VCM falls to its lowest with 9 uA and
bcs passives, where node A's stack needs it (THD -42.4 dBc at the fast corner with 1.08 V and 9 uA).
Three attempts on the VCM string, in scratch decks on the extracted core with each case's code
held, show that no single string serves both ends:

==================  =====================  ===========================
VCM string unit     slow, 11 uA, code 3    fast, 1.08 V, 9 uA, code 26
==================  =====================  ===========================
38 um (the design)  -35.7 dBc (0.431 V)    -42.4 dBc (0.352 V)
36 um               -38.9 dBc (0.411 V)    -39.2 dBc (0.335 V)
35 um               -40.6 dBc (0.401 V)    -37.6 dBc (0.326 V)
34 um               -42.3 dBc (0.390 V)    not run
==================  =====================  ===========================

The remedy is a VCM that does not follow IREF times the rppd string, so that its spread is set by
what the switches and node A's stack need rather than by the reference and the passives. That is
left open and stands in signoff/pending.

Co-simulation in a folder with capital letters
----------------------------------------------

The function and control benches named quad_ctrl's compiled Icarus file by its full path in the
d_cosim model. ngspice folds that string to lower case, so in a clone under a folder with a capital
letter Icarus could not open the file and started with no ports. The co-simulation handshake then
hung at the first time step at tt and fast. The slow run finished with the logic's outputs
undriven, and its log holds Icarus's message, which the log check refuses. The file is now named
relative to the run folder, where ngspice runs, and a name with capitals is refused. ``signoff sim
signoff/morrow_quad.toml function --corner tt`` in such a clone, core extracted, reads -89.44
degrees.
