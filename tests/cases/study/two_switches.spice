* two instances of the same name, for the substitution test
.subckt ramp VDD VSS EN P1 P2 VIN VCM VOUT
XSCA ca_l gca VCM VSS sg13_lv_nmos w=3u l=0.13u ng=1
XSCA ca_l gca VCM VSS sg13_lv_nmos w=3u l=0.13u ng=1
.ends
