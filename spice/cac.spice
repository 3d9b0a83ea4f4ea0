.subckt cac VIN VSS EN BYP CAP VG IB CREF tge_vac=0 tge_iac=0
xcore VIN VSS EN BYP CAP VG IB ta tb CREF cac_core
* tge probe: the loop-break pins of the core are its only link
vtge ta tb dc 0 ac {tge_vac}
itge 0 tb dc 0 ac {tge_iac}
.ends
