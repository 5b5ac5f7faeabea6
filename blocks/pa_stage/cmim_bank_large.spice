* cmim_bank_large: sixteen 20 x 20 um cap_cmim units on shared plates
.subckt cmim_bank_large TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=20u l=20u
XC2 TOP BOTTOM cap_cmim w=20u l=20u
XC3 TOP BOTTOM cap_cmim w=20u l=20u
XC4 TOP BOTTOM cap_cmim w=20u l=20u
XC5 TOP BOTTOM cap_cmim w=20u l=20u
XC6 TOP BOTTOM cap_cmim w=20u l=20u
XC7 TOP BOTTOM cap_cmim w=20u l=20u
XC8 TOP BOTTOM cap_cmim w=20u l=20u
XC9 TOP BOTTOM cap_cmim w=20u l=20u
XC10 TOP BOTTOM cap_cmim w=20u l=20u
XC11 TOP BOTTOM cap_cmim w=20u l=20u
XC12 TOP BOTTOM cap_cmim w=20u l=20u
XC13 TOP BOTTOM cap_cmim w=20u l=20u
XC14 TOP BOTTOM cap_cmim w=20u l=20u
XC15 TOP BOTTOM cap_cmim w=20u l=20u
XC16 TOP BOTTOM cap_cmim w=20u l=20u
.ends cmim_bank_large
