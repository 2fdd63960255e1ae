.subckt milan_reset p n vcm hold_cm hold_dm pd vss

* POWER-DOWN SWITCHES
* pd is high whenever the enable is low, so the nodes sit at vcm in power-down even where the
* hold lines are not driven, as in an operating point before the sequencer's first event.
Xpdp p pd vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xpdn n pd vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* COMMON-MODE SWITCHES
* Minimum length on purpose. Longer NMOS have a lower threshold in this kit, and at 0.13 um the
* channel leaks about 1 fA when off; the drain junctions (0.2 pA a node at ff, 70 C) then dominate.
Xcmp p hold_cm vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xcmn n hold_cm vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* DIFFERENTIAL SWITCH
Xdm p hold_dm n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

.ends milan_reset
