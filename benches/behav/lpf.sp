* lpf_bhv: the loop filter as plain elements: R1 6k in series with C1 58p, C2 3.6p.
.subckt lpf_bhv vctrl vss r1=6k c1=58p c2=3.6p
R1 vctrl nz {r1}
C1 nz vss {c1}
C2 vctrl vss {c2}
.ends lpf_bhv
