* IREF REFERENCE
* V_REF across five rppd of the R_DEG geometry (w = 2 um, l = 1.545 um), turned into the cell by an
* ideal mirror, so the tail current follows 1/R of rppd and each degeneration drop stays at V_REF / 5.
.subckt iref_ref IREF VCC VEE vref=1.15
VREF NREFV VEE {vref}
XRREF1 NREFV NREF1 VEE rppd w=2e-6 l=1.545e-6
XRREF2 NREF1 NREF2 VEE rppd w=2e-6 l=1.545e-6
XRREF3 NREF2 NREF3 VEE rppd w=2e-6 l=1.545e-6
XRREF4 NREF3 NREF4 VEE rppd w=2e-6 l=1.545e-6
XRREF5 NREF4 NREFS VEE rppd w=2e-6 l=1.545e-6
VSENSE NREFS VEE 0
FREF VCC IREF VSENSE 1
.ends iref_ref
