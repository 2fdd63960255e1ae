.subckt milan_shift vdd vddd vss in out outb

* INPUT INVERTER ON VDDD
Xinvp inb in vddd vddd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xinvn1 inb in invm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xinvn2 invm in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* PULL-DOWNS
* Stacks of two minimum-length devices. Longer NMOS have a lower threshold in this kit and leak
* more at ff, 70 C; the stack cuts the off current to under 0.1 nA.
Xpdb1 outb in pdbm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xpdb2 pdbm in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xpda1 out inb pdam vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xpda2 pdam inb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* CROSS-COUPLED LOADS
* Far weaker than the pull-downs, so a 1.08 V input still flips a 1.32 V latch at ss, 0 C.
Xlda outb out vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xldb out outb vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u

.ends milan_shift
