* ------------------------------------------------------------------------------------------
* lpf_bhv: loop filter of plain elements
* ------------------------------------------------------------------------------------------

.subckt lpf_bhv vctrl vss r1=6k c1=58p c2=3.6p

* R1 in series with C1, C2 across
R1 vctrl nz {r1}
C1 nz vss {c1}
C2 vctrl vss {c2}
.ends lpf_bhv
