.subckt obuf vdd vss inp inn outp outn ib
Xinput_p outn inp common vss sg13_lv_nmos w=4u l=0.13u ng=2
Xinput_n outp inn common vss sg13_lv_nmos w=4u l=0.13u ng=2
Xtail common ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4
Xload_p vdd outn vss rppd w=1u l=2u
Xload_n vdd outp vss rppd w=1u l=2u
.ends obuf
