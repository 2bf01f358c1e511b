dogwood-drain reset_op: V_SG of one reset unit (pfet_01v8 W 0.84 um, two L 20 um in series) against its current
* Drain at 0.5 V (the level of IN), gate at 0 V (VGG), body on the source as
* in fe_core; the source (CSAOUT) is swept.
VS s 0 1
VD d 0 0.5
VG g 0 0
XA s g a s sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XB a g d s sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

.control
set num_threads=1
dc VS 0.3 1.8 0.001
let id = i(VD)
meas dc vsg_0p1n_v when id=0.1n
meas dc vsg_1n_v when id=1n
meas dc vsg_10n_v when id=10n
meas dc vsg_30n_v when id=30n
.endc
.end
