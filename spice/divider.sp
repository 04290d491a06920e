* feedback divider, n = 2 (4 + nsel)
.subckt divider div_in nsel2 nsel1 nsel0 fb vdd vss
xdiv2 div_in half vdd vss div2
xcounter half nsel2 nsel1 nsel0 fb vdd vss div_counter

* wire load between the two stages, 25 um at about 0.2 fF per um
cw_half half vss 5f
.ends divider
