* stand-in of the op-amp bench: a two-pole loop of ideal elements with the bench's probe between
* dummy and inn. The first pole is 1 kHz (r1, c1), the second is set by c2 and the DC gain by e1,
* and vos offsets the input so that the dummy node's error can be chosen. rq draws 25 uA from the
* op-amp's supply, and rload draws VCTRL / 100 kOhm out of the output through vout.
vctrl vctrl 0 0.8
vos vx vctrl 0
e1 n1 0 vx inn 1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 150p
e3 opout 0 n4 0 1
vout opout dummy 0
rload dummy 0 100k
vddopamp vddopamp 0 3
rq vddopamp 0 120k
vprobe dummy inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0
