Two npn13G2 under one instance, for the headroom tests
.subckt pair C1 B1 E1 B2 E2 VEE
XQ1 C1 B1 E1 VEE npn13g2 nx=1
XQ2 INNER B2 E2 VEE npn13g2 nx=1
.ends pair
XDUT C1 B1 E1 B2 E2 VEE pair
XOTHER C1 B1 E1 B1 E1 VEE pair
.control
dc VSTATE 0 1 1
.endc
.end
