* ring_op
* ------------------------------------------------------------------------------------------
* ring_op: ring operating point at the loop's VREG and itune
* ------------------------------------------------------------------------------------------

* Solve the ring alone because the loop's operating-point run holds it by a stand-in. The
* measuring script sets vreg and iit and maps these nodes into the loop's initial conditions.
.param vreg=2.2 iit=400u
Vreg vreg 0 {vreg}
Iit vreg itune {iit}
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
.control
op
print all
.endc
