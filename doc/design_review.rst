Design review
=============

The plan was reviewed twice. Findings R1 to R8 come from reading the plan and recomputing its
budgets before any circuit existed, and a second reading of the plan and the specification added
three cases (C1 to C3). The first cut was then reviewed from its netlists and sign-off run, which
gave the second round, D1 to D6. The drawn core, the model and the logic were reviewed in a third
round (E1 to E13), and the plan's changes after it were read once more (F1 to F5). Each line gives the failing case, its severity, the fix and the
run that covers it now. Unless a line says otherwise, status figures are the worst over tt, slow
and fast from ``signoff run signoff/morrow_quad.toml`` with ccii_do, trim_bank and quad_cap
extracted (capacitance only) and quad_bias and out_mirror as schematics.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The Z12 output resistance loads node A. With uncascoded copies (ro 50 to 100 kOhm) the
       gain at 0.5 MHz falls to 0.65 to 0.81 and the second harmonic reaches -37 dBc.
     - misses gain_low and thd
     - Cascoded NMOS sinks and PMOS sources on every X and Z branch, C of 5.1 pF so that R is
       near 6.4 kOhm.
     - Row node_a_resistance (zout bench): 75 R worst (fast). gain_low 0.979 worst (fast), thd -49.0 dBc worst (fast).
   * - R2
     - The transmission gates lose their overdrive at the slow corner, so segments return for
       part of each cycle.
     - misses thd, trim_step and phase at slow
     - Fixed part at node A, switched segments at the X2 end, PMOS input pair with VCM near
       0.40 V. The kit's thresholds are lower than the plan assumed, which leaves the NMOS side
       of each gate about 0.15 V of overdrive at ss, -40 C and 1.08 V.
     - thd, trim_step and phase met at every corner. The crossing runs (doc/crossings.rst) find
       no gate trouble at slow and cold or at ss with bcs passives.
   * - R3
     - out_mirror has no VCM port, so S sits 170 mV away from X1 and X2.
     - degrades gain margin
     - out_mirror takes VCM and holds S with its own two-stage loop.
     - Rows dc_x1, dc_x2 and dc_s (dc_align bench): 0.43 mV worst (X2, slow).
   * - R4
     - The follower loops close inside the leaves, so no bench can open them.
     - blocks three stability rows
     - FB port on ccii_do and out_mirror, VCMFB port on quad_bias, joined in the macro. The
       stability deck has its own copy of the wiring with a Tian probe in each of those nets.
     - stability_x1, x2, vcm and the own row stability_mirror: 60.2, 67.6, 78.7 and 62.0 degrees worst (all at fast).
   * - R5
     - The reference current keeps flowing in power-down.
     - misses powerdown_current
     - A series switch opens IREF while PD is high. The benches model the reference as a PMOS
       mirror from VDD.
     - powerdown_current 0.27 uA worst (fast, 85 C). The planted fault powerdown_shunt_clamp is caught by this
       row.
   * - R6
     - The trim range ignores Rx2 and the drift of the gates' resistance, so the slow code
       falls off the end.
     - misses trim_margin at slow
     - Gates scaled with bit weight, so carries stay exact, and sized for 6 % of their segment
       at tt (D3).
     - trim_margin 4 worst (slow).
   * - R7
     - A 100 kOhm shunt at the excitation moves node A by about 40 mV in DC.
     - degrades margin
     - The excitation is modelled with 1 MOhm and 1 pF, as a cascoded DAC.
     - Every bench includes tb/surroundings.spice.
   * - R8
     - A 32-code transient search repeated in every bench takes CI past 30 minutes on 2 cores.
     - CI time
     - 32 AC points at 5 MHz, then transients at the chosen code and its neighbours only.
     - ``signoff run signoff/morrow_quad.toml`` with the core extracted takes 4.8 minutes on 8
       cores.
   * - C1
     - Stepping the code with alterparam needs a reset, which can draw the kit's mismatch again,
       so each code and each confirming transient would see another chip.
     - corrupts phase_mismatch and trim_step_mismatch
     - The search steps the code with ``alter`` on the TRIM sources and never resets, so one
       sample is one set of devices from the first AC point to the last transient.
     - An ngspice run of the first cut with the header of tt mismatch sample 3 gave the same
       phase before and after a reset, because the header's fixed seed draws the same devices
       again. The search keeps to ``alter`` anyway. phase_mismatch -90.57 to -89.40 degrees over 10 samples.
   * - C2
     - The loop that holds S at VCM has no break port and no stability check.
     - hides an unstable fourth loop
     - out_mirror has an FB port, joined to S in the macro and probed in the stability deck.
     - Own row stability_mirror, at least 45 degrees: 62.0 degrees worst (fast).
   * - C3
     - Nothing defines how a burst ends, so PD can stay low or READY stay high between bursts.
     - misses powerdown_current in use
     - quad_ctrl takes the burst request as a level held for the whole burst. When it falls,
       or in reset, PD rises and READY falls at once.
     - rtl/quad_ctrl.sv clears its wake-up state asynchronously while the request is low. The
       control bench (row control_bench) runs two bursts and an aborted wake-up around the model
       and checks that PD rises and READY falls within 5 ns of the request falling: 0 failures.
       The planted fault ready_held_after_request (READY cleared by reset alone) gives 8.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D1
     - At ff, 1.32 V and 85 C the first-stage load cascodes of both conveyors and of out_mirror
       sit in triode, because their gate line VBN does not follow the sinks' gate G (0.30 V).
       The compensation current then makes each block's Z copies lead by 2 degrees and reach
       1.12 at 20 MHz, and the macro reads 1.266, -29.9 dBc and code 31.
     - misses gain_high, thd and trim_margin at fast
     - The NMOS load cascodes are gone. The input pair has PMOS cascodes in its own TAIL well,
       biased at a quarter of VCM, and the load is a plain mirror. VBN and VBPC come from
       replicas of the cascodes they drive (doc/failures.rst, "Load cascodes in triode at the
       fast corner").
     - gain_high 1.109 worst (fast), 1.119 at the fast corner with 1.08 V (own row), thd -49.0 dBc worst (fast), trim_margin 4 worst (slow).
       ccii_do's own row Iz1/Ix at 5 MHz reads 1.0014 to 1.0028 (signoff/ccii_do.toml).
       ``make cascode`` (schematic) shows every cascode at least 50 mV above Vdsat in DC at
       tt, slow and fast, and the node A cascode 5 to 11 mV below Vdsat at the low peak of its
       swing (doc/failures.rst). The crossing runs are in doc/crossings.rst.
   * - D2
     - A rule asking both devices under G to saturate can't be met at fast, where G is 0.30 V.
     - forces an impossible design
     - Nothing is stacked under G any more, so the rule holds for every cascode device, and
       the pair keeps about 0.25 V across it.
     - stability_x1, x2, vcm and stability_mirror after the change: 60.2, 67.6, 78.7 and 62.0 degrees worst (all at fast).
   * - D3
     - The trim-centring budget did not close at either end.
     - misses trim_margin at slow or fast
     - The typical crossing sits at code 13, the gates are 1.5 times wider than the first cut
       (6 % of their segment at tt, 16 % at slow), and the fast end lost the copy lead of D1.
     - trim_margin 4 worst (slow), codes 4 at slow, 13 at tt and 23 at fast. Over the 10 mismatch samples at slow and fast
       (schematic) the codes stay within 3 to 24. trim_bank's own row, R at code 31 over R at
       code 0, 1.706 worst (slow) against at least 1.70 (signoff/trim_bank.toml).
   * - D4
     - The pair's well was planned as shared with the tail, which forward-biases the tail or
       fails LVS.
     - blocks LVS
     - The pair and its cascodes sit in their own N-well tied to TAIL, 3 um from the VDD well
       with a substrate tie strip between.
     - signoff/ccii_do.toml: DRC and LVS pass.
   * - D5
     - The schematics were written by a program as parts lists.
     - a designer can't read the circuit
     - ccii_do, out_mirror, quad_bias and quad_cap are drawn by hand in xschem, trim_bank's
       regular array is typed out by xschem/trim_bank.py, and the device lists and the writer
       are gone.
     - Each drawn netlist was compared once, device by device and net by net, with the first
       cut's netlist before any circuit change (equal up to internal net names), and the tt
       figures of every bench came out unchanged. LVS of the three drawn blocks.
   * - D6
     - The plan gave CI time for 2 cores.
     - none
     - The plan now states 8 cores.
     - The closing note of each change gives the wall time of .ci/run and its cores.

Third round
-----------

The third round read the design after the core was drawn and the model and the logic had landed:
operating points of every transistor at tt, slow and fast, a power-down and wake-up deck, the
blocks with resistance extracted once, the model against the transistors at other frequencies, the
control bench with an off-by-one counter, and CI on a fresh machine. Every sign-off row was met at
the time, so each finding lies where no row looked. Status figures are the worst over tt, slow and
fast from ``signoff run signoff/morrow_quad.toml`` with ccii_do, trim_bank and quad_cap extracted
(capacitance only) and quad_bias and out_mirror as schematics, unless the line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - E1
     - The gain at 20 MHz rises as the reference and the supply fall: 1.163 at the fast corner
       with 1.08 V and 9 uA, 1.146 at ss with bcs passives there, THD -39.4 and -38.8 dBc. The
       sign-off corners pair the fast corner with 11 uA, which hides it.
     - misses gain_high and thd inside the specification's ranges
     - A 0.263 pF lead capacitor across R, a fifth MIM in quad_cap beside C, whose time constant
       is RC times Cp/C at every corner and code. Bias lines from wide-swing replicas (E2, E3)
       give node A more room. No current added for the gain (doc/failures.rst, "Gain at 20 MHz
       with a low reference and supply").
     - Own rows gain_high_low_reference 1.028 and thd_low_reference -42.4 dBc (fast, 1.08 V,
       9 uA); gain_high 1.001, gain_low 0.964, thd -45.0 dBc. The crossings at 9 and 11 uA are in
       doc/crossings.rst. The THD target of -46 dBc at 9 uA and 1.08 V is not met.
   * - E2
     - The PMOS current sources of both conveyors and of out_mirror sit 5 to 50 mV below Vdsat,
       because VBPC is a fixed rppd drop.
     - spends output resistance and copy accuracy unseen
     - VBPC from a replica of source and cascode with a wide-swing diode (quad_bias). The
       sources leaving triode and the new VBV line take 28.5 uA more (741 uA at tt).
     - Headroom record (``make cascode``, doc/crossings.rst): sources 56 to 72 mV above Vdsat at
       DC and at the peaks at every corner and crossing. output_resistance 465 kOhm, node_a_resistance
       89.5 R.
   * - E3
     - The sinks and the node A cascode reach triode at the swing's low peak.
     - THD and node A resistance at their edge at slow and 1.08 V
     - VBN from a replica of the sinks with a wide-swing diode.
     - Headroom record: sinks 39 to 48 mV above Vdsat in DC but -4 to 9 mV at the peaks, and the
       node A stack -41 to -67 mV at the low peak at fast, fast_hot_low and ss_bcs. Open: the
       stack needs a higher VCM, which in turn needs a wider input pair for the tail (listed in
       signoff/pending).
   * - E4
     - The bias wakes in the wrong order: PMOS sources conduct before the sinks, S rises to the
       supply and IOUT pushes 121 uA into the next stage at tt.
     - six times the signal peak at the next stage's input
     - VBPC stays clamped until a detect sees VBN up; IIN and node A are tied to VCM until the
       loops settle; IOUT's output branch runs into dump cascodes until EN, which a second ramp
       raises last. The sequence draws about 0.9 uA once settled.
     - Own row wake_peak 23.9 uA (slow) against 30 uA; wake rows below 0.0005 % and 0.0002 ns.
   * - E5
     - IIN and node A float in power-down, and IIN swings from -0.30 to +0.74 V with the
       excitation running.
     - outside the excitation DAC's compliance
     - Ties to the VCM line, which its clamp holds at VSS in power-down.
     - Own rows sleep_iin_low and sleep_iin_high: -0.017 and +0.017 V (slow). The planted fault
       iin_tie_gate (the ties' gate on the other ramp's line) is caught by sleep_iin_high.
   * - E6
     - The VCM follower is 59 mV into triode at slow, VCM sits 25 mV off its replica and moves
       0.25 V per volt of supply.
     - VCM and every DC alignment drift with the supply
     - Wider follower device, follower and replica at 8u/2u, self-cascode copies for the
       replica current from a new line VBV.
     - Headroom record: VCM within 7 mV of its replica and 0.065 to 0.080 V/V at every corner.
       The follower's tail is a self-cascode whose lower device runs below Vdsat by design.
       dc_x1, dc_x2 and dc_s below 0.55 mV.
   * - E7
     - At slow the chosen code ran from 2 to 6 over 100 mismatch samples, with a margin of exactly
       2 in 8.
     - about 0.4 % of parts below the specification's margin
     - trim_bank's fixed part shortened from 2 x 31.8 um to 2 x 28.2 um after the gain fix,
       which centres the crossing with the lag included and keeps the slow corner's margin with
       the reference at 11 uA.
     - trim_margin 5 (fast); codes 7 at slow, 16 at tt and 26 at fast. The 100-sample record is
       in doc/crossings.rst (``make mismatch``).
   * - E8
     - Single vias in trim_bank's switch paths add about 246 Ohm to code 0.
     - R31/R0 1.664 at slow with resistance extracted, against 1.70
     - trim_bank's layout is redrawn with via arrays in the next stage of the work.
     - Open, with the drawing of the whole macro. trim_bank's row with capacitance only: 1.780
       (slow).
   * - E9
     - ccii_do's layout: one pair drain carries the MIM's wire, and the TAIL well reaches the cell
       edge with no ring.
     - unequal drains; wells merge when the cell is mirrored
     - ccii_do's layout is redrawn in the next stage of the work.
     - Open, with the drawing of the whole macro.
   * - E10
     - The model's gain is flat while the transistors peak at 20 MHz, and no row judges it.
     - model gain 9 % off at 20 MHz
     - The model carries the lead capacitor, the R path's lag and the copies' peaking, all from
       block runs at its corner, and a release delay before its wake-up.
     - Own row model_gain 0.013 against 0.03; model_phase 0.29 deg. The short output copy is
       caught by model_gain_low (the agreement row can't see it, doc/failures.rst).
   * - E11
     - The control bench accepts READY within one clock period, so an off-by-one counter passes
       but for rounding.
     - a wrong wake-up schedule unseen
     - A quarter period; burst and rst_n timed as asynchronous inputs; ivlng found from the
       ngspice installation.
     - tests/test_control.py runs the bench on copies with the counter one cycle early and late,
       and both fail. control_bench 0, setup slack 8.85 ns (the rst_n bound).
   * - E12
     - The trim procedure states the wrong step and no reject limits.
     - good parts rejected on a tester
     - The datasheet's trim procedure gives each corner's smallest and largest step, the reject
       limits, a budget for measurement error, the access path and the binary search.
     - doc/datasheet.md, figures from the sign-off run; own row trim_monotonic (no step that does
       not fall) holds the binary search.
   * - E13
     - matplotlib is imported by the records code and installed by no line of .ci/run.
     - CI fails on a fresh machine
     - requirements.txt lists every imported package, and ``make function`` and ``make check``
       install it first.
     - .ci/run on a clean clone; ``make test`` once in an empty virtual environment.

The changed plan, read once more
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - IIN and node A held at VSS would recharge C through R at wake-up, 110 to 140 uA at IOUT.
     - four times the wake bound
     - The ties hold them at the VCM line, which rises from VSS with VCM, and open only once X1
       and X2 are within 20 mV of VCM (0.25 to 0.30 us after PD falls; ties open at 0.48 to 0.79
       us).
     - wake_peak 23.9 uA; wake rows met.
   * - F2
     - Ordering the bias lines alone does not bound IOUT while the loops settle.
     - the 30 uA bound unreachable
     - IOUT's output branch is steered into dump cascodes until EN, 0.78 to 1.24 us after PD
       falls, after the ties have opened.
     - wake_peak, in both directions, with the excitation running.
   * - F3
     - A conveyor copy in the direct path would match nothing, since the first conveyor adds
       almost no lag.
     - the gain remedy misplaced
     - The remedy acts on the R path itself: a lead capacitor across R (E1).
     - gain_high and the own rows at 9 uA and 1.08 V.
   * - F4
     - The trim centring did not close at the slow end once the lag was counted.
     - trim_margin fails at slow under mismatch
     - Centred after the gain remedy, on the whole macro with the lag included (E7).
     - trim_margin; the 100-sample record: codes 4 to 10 at slow (97 samples, 3 gave no operating
       point) and 24 to 28 at fast, least margin 3.
   * - F5
     - Capacitance-only extraction can't see trim_bank's wiring resistance.
     - about 2 codes unseen
     - A rule-script row on the fewest cuts in trim_bank's switch paths and a recorded run with
       resistance extracted, with the layout redrawn in the next stage of the work.
     - Open, with the drawing of the whole macro.
   * - F6
     - The datasheet took wake_peak (one PD phase) and the output resistance (load at VDD/2) as
       bounds, named no trim supply and omitted the THD miss at slow with 11 uA.
     - users misled
     - Each statement names its condition.
     - Datasheet and README.
