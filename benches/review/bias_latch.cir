cml_bias driving cml_latch_1 and four tail replicas
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include cells/cml_bias/cml_bias.spice
.include cells/cml_latch_1/cml_latch_1.spice
.param iref_rppd = 0
.option savecurrents
* A 10 Gohm shunt on every node (0.3 nA at most): without it the operating point
* of the self-heated diode XQD1, fed by an ideal current, fails at 105 C.
.option rshunt=1e10

* SUPPLY
VCC VCC 0 3.0
VEE VEE 0 0

* REFERENCE CURRENT
* With iref_rppd set, IREF is 1.175 V over five rppd of the R_DEG geometry in
* series, turned into the bias cell by an ideal mirror.
.if (iref_rppd == 1)
VREF NVR VEE 1.175
XRREF1 NVR NV1 VEE rppd w=2e-6 l=1.545e-6
XRREF2 NV1 NV2 VEE rppd w=2e-6 l=1.545e-6
XRREF3 NV2 NV3 VEE rppd w=2e-6 l=1.545e-6
XRREF4 NV3 NV4 VEE rppd w=2e-6 l=1.545e-6
XRREF5 NV4 NVS VEE rppd w=2e-6 l=1.545e-6
VSENSE NVS VEE 0
FREF VCC IREF VSENSE 1
.else
IREF VCC IREF 1m
.endif

XBIAS IREF VB VCC VEE cml_bias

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

XLATCH D D_N CLK CLK_N Q Q_N VB VCC VEE cml_latch_1

* TAIL REPLICAS
* Their collectors copy the latch tail collector.
ENS NSR VEE XLATCH.NS VEE 1
XQR1 NSR VB NER1 VEE npn13G2 Nx=1
XRR1 NER1 VEE VEE rppd w=2e-6 l=1.545e-6
XQR2 NSR VB NER2 VEE npn13G2 Nx=1
XRR2 NER2 VEE VEE rppd w=2e-6 l=1.545e-6
XQR3 NSR VB NER3 VEE npn13G2 Nx=1
XRR3 NER3 VEE VEE rppd w=2e-6 l=1.545e-6
XQR4 NSR VB NER4 VEE npn13G2 Nx=1
XRR4 NER4 VEE VEE rppd w=2e-6 l=1.545e-6

.control
set width = 100000
set num_threads = 1
foreach tc -40 27 105
  foreach vcc 2.85 3.0 3.15
    option temp = $tc
    alter VCC dc = $vcc
    destroy all
    dc VSTATE 0 7 0.25
    echo "POINT temp=$tc vcc=$vcc"
    print line all
    echo "END"
  end
end
.endc
.end
