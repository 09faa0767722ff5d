* filter, extracted by Magic
.subckt filter a b vss
X0 a b vss rppd l=45u w=0.5u
C0 b vss 2f
.ends filter
