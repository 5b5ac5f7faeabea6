* cmim_bank_small: two 5 x 5 um cap_cmim units on shared plates
.subckt cmim_bank_small TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5u l=5u
XC2 TOP BOTTOM cap_cmim w=5u l=5u
.ends cmim_bank_small
