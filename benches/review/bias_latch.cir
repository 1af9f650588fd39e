cml_bias driving cml_latch_1 and four tail replicas
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/benches/iref.spice
.include cells/cml_bias/cml_bias.spice
.include cells/cml_latch_1/cml_latch_1.spice
.param reference = 1
.param vref = 1.15
.option savecurrents
* A 10 Gohm shunt on every node (0.3 nA at most) is needed because the operating
* point of the self-heated diode XQD1, fed by an ideal current, fails at 105 C without it.
.option rshunt=1e10

* SUPPLY RAILS
VCC VCC 0 3.0
VEE VEE 0 0

* REFERENCE CURRENT
* Reference 1 is the library's IREF. Reference 0 is a fixed 1 mA, and reference 2 is
* 1.2 V over one plain rppd of 1.2 kohm at res_typ (design review C3).
.if (reference == 1)
XREF IREF VCC VEE iref_ref vref={vref}
.elseif (reference == 2)
VPLAIN NPV VEE 1.2
XRPLAIN NPV NPS VEE rppd w=2e-6 l=8.99e-6
VPSENSE NPS VEE 0
FPLAIN VCC IREF VPSENSE 1
.else
IREF VCC IREF 1m
.endif

* CELL VEE AMMETERS
VMBIAS VEEB VEE 0
VMLATCH VEEL VEE 0

XBIAS IREF VB VCC VEEB cml_bias

* LOGIC STATE
* The sweep variable steps the latch through its states at whole numbers.
* The clock only rises while D equals the stored state, so the sweep never
* has to follow a regenerative flip.
* 0 track D=1, 1 hold Q=1 D=1, 2 hold Q=1 D=0, 3 hold Q=1 D=1,
* 4 track D=1, 5 track D=0, 6 hold Q=0 D=0, 7 hold Q=0 D=1
VSTATE STATE 0 0
BD D 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,1, 1,1, 2,0, 3,1, 4,1, 5,0, 6,0, 7,1)
BDN D_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,1, 1,1, 2,0, 3,1, 4,1, 5,0, 6,0, 7,1)
BCK CKB 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,1, 1,0, 3,0, 4,1, 5,1, 6,0, 7,0)
BCKN CKB_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,1, 1,0, 3,0, 4,1, 5,1, 6,0, 7,0)

* CLOCK FOLLOWERS TO L2
XQFC VCC CKB CLK VEE npn13G2 Nx=1
IFC CLK VEE 1m
XQFCN VCC CKB_N CLK_N VEE npn13G2 Nx=1
IFCN CLK_N VEE 1m

XLATCH D D_N CLK CLK_N Q Q_N VB VCC VEEL cml_latch_1

* TAIL REPLICAS
* Their collectors copy the latch tail collector.
ENS NSR VEE XLATCH.NS VEE 1
XQR1 NSR VB NER1 VEE npn13G2 Nx=1
XRR1 NER1 VEE VEE rppd w=2e-6 l=2.36e-6
XQR2 NSR VB NER2 VEE npn13G2 Nx=1
XRR2 NER2 VEE VEE rppd w=2e-6 l=2.36e-6
XQR3 NSR VB NER3 VEE npn13G2 Nx=1
XRR3 NER3 VEE VEE rppd w=2e-6 l=2.36e-6
XQR4 NSR VB NER4 VEE npn13G2 Nx=1
XRR4 NER4 VEE VEE rppd w=2e-6 l=2.36e-6

.control
set width = 100000
set num_threads = 1
foreach tc -40 27 105
  foreach vcc 2.85 3.0 3.15
    option temp = $tc
    alter VCC dc = $vcc
    destroy all
    dc VSTATE 0 7 0.05
    echo "POINT temp=$tc vcc=$vcc"
    print line all
    echo "END"
  end
end
.endc
.end
