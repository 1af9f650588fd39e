Limiter chains of 0 to 3 cml_buf_1, each before a cml_ef_1 and a cml_dff_1 divide-by-2, fed a 2 GHz sine of 100 mV peak per line
.param fin = 2G
* 1.5 ns to settle, then six periods of the divided output
.param window = {1.5n + 12 / fin}
.csparam window = {window}

* Gear integration, as in the divide-by-2 decks of the sizing study.
.option method=gear

* SUPPLY
VCC VCC 0 {vdd}
VEE VEE 0 0

* INPUT
* The pad lines of cml_term50 sit 150 mV below VCC.
VP P 0 SIN({vdd - 0.15} 0.1 {fin} 0 0 0)
VP_N P_N 0 SIN({vdd - 0.15} 0.1 {fin} 0 0 180)

* CHAIN OF 0, WITH A BIAS CELL OF ITS OWN
XREF0 IREF0 VCC VEE iref_ref
XBIAS0 IREF0 VB0 VCC VEE cml_bias
XEF0 P P_N CK0 CK0_N VB0 VCC VEE cml_ef_1
XDIV0 Q0_N Q0 CK0 CK0_N Q0 Q0_N VB0 VCC VEE cml_dff_1

* CHAIN OF 1, WITH A BIAS CELL OF ITS OWN
XREF1 IREF1 VCC VEE iref_ref
XBIAS1 IREF1 VB1 VCC VEE cml_bias
XB1_1 P P_N B1_1 B1_1_N VB1 VCC VEE cml_buf_1
XEF1 B1_1 B1_1_N CK1 CK1_N VB1 VCC VEE cml_ef_1
XDIV1 Q1_N Q1 CK1 CK1_N Q1 Q1_N VB1 VCC VEE cml_dff_1

* CHAIN OF 2, WITH A BIAS CELL OF ITS OWN
XREF2 IREF2 VCC VEE iref_ref
XBIAS2 IREF2 VB2 VCC VEE cml_bias
XB2_1 P P_N B2_1 B2_1_N VB2 VCC VEE cml_buf_1
XB2_2 B2_1 B2_1_N B2_2 B2_2_N VB2 VCC VEE cml_buf_1
XEF2 B2_2 B2_2_N CK2 CK2_N VB2 VCC VEE cml_ef_1
XDIV2 Q2_N Q2 CK2 CK2_N Q2 Q2_N VB2 VCC VEE cml_dff_1

* CHAIN OF 3, WITH A BIAS CELL OF ITS OWN
XREF3 IREF3 VCC VEE iref_ref
XBIAS3 IREF3 VB3 VCC VEE cml_bias
XB3_1 P P_N B3_1 B3_1_N VB3 VCC VEE cml_buf_1
XB3_2 B3_1 B3_1_N B3_2 B3_2_N VB3 VCC VEE cml_buf_1
XB3_3 B3_2 B3_2_N B3_3 B3_3_N VB3 VCC VEE cml_buf_1
XEF3 B3_3 B3_3_N CK3 CK3_N VB3 VCC VEE cml_ef_1
XDIV3 Q3_N Q3 CK3 CK3_N Q3 Q3_N VB3 VCC VEE cml_dff_1

* START
* Each master output is set apart at the operating point, so no divider starts balanced.
.ic v(XDIV0.MQ)={vdd - 0.05} v(XDIV0.MQ_N)={vdd - 0.15} v(XDIV1.MQ)={vdd - 0.05} v(XDIV1.MQ_N)={vdd - 0.15} v(XDIV2.MQ)={vdd - 0.05} v(XDIV2.MQ_N)={vdd - 0.15} v(XDIV3.MQ)={vdd - 0.05} v(XDIV3.MQ_N)={vdd - 0.15}

.control
set num_threads = 1
tran 1p $&window 0 1p
wrdata wave.txt v(p) v(p_n) v(q0) v(q0_n) v(q1) v(q1_n) v(q2) v(q2_n) v(q3) v(q3_n)
.endc
.end
