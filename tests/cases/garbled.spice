.subckt ota inp inn vdd vss
XM1 out inp vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
XM2 out inn vss vss sg13_hv_nmos w=10u l= ng=1 m=1
.ends
