* rppd_divider_taps: eight 1 x 5 um rppd bodies in series, tapped at 2/8 and 5/8 of TOP
.subckt rppd_divider_taps TOP TAP1 TAP2 BOTTOM VSS
XR1 n1 BOTTOM VSS rppd w=1u l=5u
XR2 TAP1 n1 VSS rppd w=1u l=5u
XR3 n3 TAP1 VSS rppd w=1u l=5u
XR4 n4 n3 VSS rppd w=1u l=5u
XR5 TAP2 n4 VSS rppd w=1u l=5u
XR6 n6 TAP2 VSS rppd w=1u l=5u
XR7 n7 n6 VSS rppd w=1u l=5u
XR8 TOP n7 VSS rppd w=1u l=5u
.ends rppd_divider_taps
