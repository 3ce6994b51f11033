* resistance at node A: Z2 of one ccii_do held at VCM, its X driven as in the macro

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* reference as in tb/surroundings.spice
VREFSUP refsup 0 {vdd}
IREFGEN refdiode 0 {iref}
XMREFD refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ng=1
XMREFO iref refdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* bias with PD low
VPD pd_drive 0 0
RPD pd_drive pd 500
XBIAS iref pd vbn vbp vbpc vbpl vcm vcm vdd vss x a en quad_bias

* conveyor, X joined to FB and fed by the excitation with its AC off
IEXC 0 exc 0
REXC exc 0 1meg
CEXC exc 0 1p
VIIN exc x 0
XCCII vcm x x s a vbn vbp vbpc vbpl vdd vss ccii_do

* Z1 (S in the macro) and Z2 (node A) held by sources, set to the VCM of the first operating point
VS s 0 0.41
VNODEA a 0 0.41 AC 1

.control
op
let vcm_dc = v(vcm)
alter vs dc = $&vcm_dc
alter vnodea dc = $&vcm_dc

ac lin 1 100k 100k
let node_a_kohm = 1e-3/real(-i(vnodea))
echo "node_a_kohm = $&node_a_kohm"

* nominal R of 6.37 kOhm: the trim bank at code 16 with the second conveyor's X, RC = 31.8 ns with 5 pF
let node_a_ratio = node_a_kohm/6.37
echo "node_a_ratio = $&node_a_ratio"

ac lin 1 5meg 5meg
let node_a_5mhz_kohm = 1e-3/real(-i(vnodea))
echo "node_a_5mhz_kohm = $&node_a_5mhz_kohm"
.endc
