* four-stage differential ring with a band bank on every node
.subckt ring vbp vbn b2 b1 b0 s0p s0n s1p s1n s2p s2n s3p s3n vdd vss

* stages, inversion at the wrap
xd0 s3n s3p s0p s0n vbp vbn vdd vss delay_cell
xd1 s0p s0n s1p s1n vbp vbn vdd vss delay_cell
xd2 s1p s1n s2p s2n vbp vbn vdd vss delay_cell
xd3 s2p s2n s3p s3n vbp vbn vdd vss delay_cell

* band banks
xb0p s0p b2 b1 b0 vdd vss band_bank
xb0n s0n b2 b1 b0 vdd vss band_bank
xb1p s1p b2 b1 b0 vdd vss band_bank
xb1n s1n b2 b1 b0 vdd vss band_bank
xb2p s2p b2 b1 b0 vdd vss band_bank
xb2n s2n b2 b1 b0 vdd vss band_bank
xb3p s3p b2 b1 b0 vdd vss band_bank
xb3n s3n b2 b1 b0 vdd vss band_bank

.ends ring
