* a cell other than the OTA
.subckt inv in out vdd vss
XMP out in vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMN out in vss vss sg13_hv_nmos
+ w=0.5u l=0.45u ng=1 m=1
.ends
