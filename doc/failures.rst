Design failures
===============

Each entry is a failure met while designing morrow-quad, with its cause and the fix now in the
sources. Every figure is from the schematic, at the typical corner unless stated. The early ones
come from ngspice runs of the cells by hand while designing, whose decks were not kept; the
corner table comes from ``signoff sim signoff/morrow_quad.toml BENCH --corner CORNER`` on each
variant, and the figures of the cells now in the sources from ``signoff run
signoff/morrow_quad.toml``.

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

At the fast corner three rows are missed on the schematic: gain_high (1.266), thd (-29.9 dBc) and
trim_margin (code 31). gain_high is also close at tt (1.119 against 1.12).

The gain rises towards 20 MHz because each two-stage loop returns its compensation current into
the source of the load cascode, and that node is not a perfect ground. At 20 MHz the Z11 copy of
Iin is 1.040 times Iin and the output mirror passes 1.045 times what reaches S (tt, code 15, gates
near 5 %, from an AC run with 0 V sources in the Z outputs). The error grows with the compensation
capacitor and falls with the load cascode's gm.

Three variants of the cells now in the sources were simulated with the trim, thd, gain and
stability benches at all three corners (the third without trim and thd). Each is recorded here as
an attempt on these rows. None meets all of them, and each loses gain_high at tt, so the sources
keep the first row of the table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Codes (slow, tt, fast)
     - THD, dBc (tt, fast)
     - gain_max (tt, fast)
     - x1 margin, deg (fast)
   * - sources now: VBN from a weak diode, gates near 10 %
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
at tt to 1.111 but leaves the mirror loop 34 degrees of margin at fast. The fast corner also shows about 6 degrees
more lead at 5 MHz than its 19 % lower RC explains, which is not understood yet.
