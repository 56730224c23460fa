* fixed weights of the column benches, g1 to g4 from the deck
nweight1 vdd s1 weight g={g1}
nweight2 vdd s2 weight g={g2}
nweight3 vdd s3 weight g={g3}
nweight4 vdd s4 weight g={g4}
.model weight weight
