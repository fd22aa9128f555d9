.subckt cp up upb dn dnb out vint cp_en hold icp1 icp0 ib_cp vdd vss

* CONTROL INVERTERS
xenp cp_enb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xenn cp_enb cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xhdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xhdn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter

* BIAS
xnref ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA from ptat_bias, 2 um unit fingers
xnpd pbias ib_cp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 60 uA into the pfet reference
xppd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.5 nf=6 ad=3.828 as=5.104 pd=28.14 ps=37.52 $ pfet reference, 4.4 um fingers make up for the short drain swing of the main source
xncg vcasp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA for the pfet cascode bias
xpcg vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow diode sets the pfet cascode gate
xncm vcasp_main ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ separate 20 uA generator, so the clamp never lifts the replica
xpcm vcasp_main vcasp_main vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xpcg
xccasp vcasp_main vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters the main cascode gate
xpng vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 uA for the nfet cascode bias
xntl ptail ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA for the amplifier tails
xptl ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide diode, about 0.1 V of overdrive for the tails
xcptl ptail vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF keeps dump steps off the tail gate
xnng vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode sets the nfet cascode gate near 0.9 V

* MAIN UP SOURCE
xpus psrc pbias_main vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98 $ 500 uA, ten times the reference
xpuc pcas vcasp_main psrc vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98 $ cascode, output resistance
* The dump paths copy the series enable devices, so pcas and ncas stay put when the current
* changes side. With a single dump switch they moved by a switch drop at every pulse edge.
xpuo upo upb pcas vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ steers to out while up is high, lvt because its source sits near 1.2 V
xpuoe out upen_b upo vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ series enable, twice xpuo so that upo steps less at each pulse (doc/notes/pump-hot-ff-offset.md)
xpud upd up pcas vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ steers to dump while up is low
xpude dump upen_b upd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ copy of xpuoe, so pcas sits at the same level on either side
xpudo dump upen pcas vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ dumps while disabled, so the source stays biased for the first up pulse

* MAIN DOWN SINK
xnds nsrc nfixed vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ fixed 400 uA at code 2, twenty times ib_cp
xndt nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ trimmed 100 uA, long so nbias sits inside the follower range
xndc ncas vcasn nsrc vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18 $ cascode, 3 um fingers like the replica
xndo dno dn ncas vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ steers from out while dn is high
xndoe out cp_en dno vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series enable
xndd dnd dnb ncas vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ steers from dump while dn is low
xndde dump cp_en dnd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xndoe, so ncas sits at the same level on either side
xnddo dump cp_enb ncas vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ dumps while disabled

* REPLICA
xprs prsrc pbias_main vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ one tenth of the up source
xprc prcas vcasp prsrc vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ cascode
xprw prsw vss prcas vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ closed switch, one tenth of xpuo
xprw2 rep vss prsw vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ closed switch, one tenth of xpuoe
xnrw nrsw vdd nrcas vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ closed switch, one tenth of xndo
xnrw2 rep vdd nrsw vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ closed switch, one tenth of xndoe
xnrc nrcas vcasn nrsrc vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ cascode
xnrs nrsrc nfixed vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ one tenth of xnds
xnrt nrsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one tenth of xndt
xrrep rep out vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 660 kohm to out gives the replica node a finite impedance, so the amplifier output keeps the only slow pole

* REPLICA AMPLIFIER
xpat ota1 ptail vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 20 uA tail, low drop keeps the input range
xpaa ota1a rep ota1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ lvt pair keeps the input range up to 1.1 V
xpab amp out ota1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xpaa
xnaa ota1a ota1a vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide mirror load keeps ota1a low, so the pair stays saturated at 0.3 V
xnab amp ota1a vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load
xpfs nbias amp vss nbias sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower in its own well lifts amp to the sink gate, so the pair stays saturated at 0.3 V
xpfl nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 5 uA follower load from the quiet source gate, because a few mV on nbias move the sink by tens of uA
xrcomp amp comp vss sky130_fd_pr__res_high_po_0p35 l=6 $ 7 kohm zero in the replica loop
xccomp comp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF

* DUMP BUFFER
xpbt ota2 ptail vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ 80 uA tail covers the transient mismatch current into dump
xpba ota2a out ota2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ lvt pair
xpbb dump dump ota2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ unity feedback
xnba ota2a ota2a vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ mirror load
xnbb dump ota2a vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ mirror load
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF holds dump through single-sided pulses

* CLAMP
* The varactor's C-V minimum falls by about 0.6 mV/K, so the clamp must not rise when hot. Its
* resistor is res_xhigh_po, flat over temperature in the kit model, where res_high_po added
* 514 ppm/K. The cascode holds the copy's drain as the main source's, so vclamp does not follow vdd.
* The diode on vclamp is always reverse biased. It keeps DC solutions off a false root of the
* xhigh_po model, with vclamp near -3 kV and the clamp tripped, which a mismatch sample at ss reached.
xpcr clampsrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 18 uA copy of the bandgap-like reference
xpcrc vclamp vcasp clampsrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, as xpuc
xrcl vclamp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=9 $ about 66 kohm, vclamp near 1.10 V at tt
xdcl vss vclamp sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 $ 1 um square, only a few fF on vclamp
xnct cmpt ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA comparator tail
xnca cmpa vclamp cmpt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator pair
xncb cmpo vint cmpt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator pair
xpca cmpa cmpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xpcb cmpo cmpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* UP ENABLE
* The clamp steers the up current to dump, as cp_en low does, and leaves the source and its
* cascode biased, so the first up pulse after the clamp lets go is a full one.
xuenp1 upen_b cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of cp_en and cmpo
xuenp2 upen_b cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xuenn1 upen_b cp_en uenm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xuenn2 uenm cmpo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xuenip upen upen_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xuenin upen upen_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter

* SEARCH VOLTAGE
xpsh stop holdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ divider header, on only while hold is high
xrst stop vsearch vss sky130_fd_pr__res_high_po_1p41 l=22 $ 5.2 kohm
xrsb vsearch sbot vss sky130_fd_pr__res_high_po_1p41 l=20.4 $ 4.8 kohm, about 2.5 kohm source into C1
xnsh sbot hold vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ divider footer
xtgn out hold vsearch vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ hold gate
xtgp out holdb vsearch vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ hold gate

* SEARCH VOLTAGE ON VINT
* vint gets its own divider, four copies of the one above in parallel, so that C1 charges in
* about 60 ns and the vctrl_cp level does not move while vint is still low.
xhvp holdv_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local inverter for the wide gates
xhvn holdv_b hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter
xhwp holdv holdv_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local inverter
xhwn holdv holdv_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter
xpih1 itop holdv_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xpsh, repeated because a 40 um device falls in another model bin
xpih2 itop holdv_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xpsh
xpih3 itop holdv_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xpsh
xpih4 itop holdv_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xpsh
xrit1 itop vsearch_int vss sky130_fd_pr__res_high_po_1p41 l=22 $ copy of xrst
xrit2 itop vsearch_int vss sky130_fd_pr__res_high_po_1p41 l=22 $ copy of xrst
xrit3 itop vsearch_int vss sky130_fd_pr__res_high_po_1p41 l=22 $ copy of xrst
xrit4 itop vsearch_int vss sky130_fd_pr__res_high_po_1p41 l=22 $ copy of xrst
xrib1 vsearch_int ibot vss sky130_fd_pr__res_high_po_1p41 l=20.4 $ copy of xrsb
xrib2 vsearch_int ibot vss sky130_fd_pr__res_high_po_1p41 l=20.4 $ copy of xrsb
xrib3 vsearch_int ibot vss sky130_fd_pr__res_high_po_1p41 l=20.4 $ copy of xrsb
xrib4 vsearch_int ibot vss sky130_fd_pr__res_high_po_1p41 l=20.4 $ copy of xrsb
xnih1 ibot holdv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xnsh
xnih2 ibot holdv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xnsh
xnih3 ibot holdv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xnsh
xnih4 ibot holdv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xnsh
xtin vint holdv vsearch_int vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vint hold gate
xtip vint holdv_b vsearch_int vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ vint hold gate

* CURRENT CODE
xk0p icp0_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xk0n icp0_b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xk1p icp1_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xk1n icp1_b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xkp1 code2_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, low only at code 2
xkp2 code2_b icp0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xkn1 code2_b icp1 kmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xkn2 kmid icp0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xksp code2 code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xksn code2 code2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter

* SCALED REFERENCE
* Codes 0, 1 and 3 run six, seven and nine 10 uA units into eight fingers of the pfet reference,
* which gives 6/8, 7/8 and 9/8 of the code 2 current.
xnsb scale_legs ib_cp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ six units, a copy of xnpd
xnsu1 scale_unit1 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 2 um finger as xnref
xnsw1 scale_legs icp0 scale_unit1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, under 10 mV at 10 uA
xnsu2 scale_unit2 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units, 2 um fingers
xnsw2 scale_legs icp1 scale_unit2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, twice xnsw1 for twice the current
xnse pbias_scaled code2_b scale_legs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ enable, wide so that 90 uA drops under 15 mV
xpsd pbias_scaled pbias_scaled vdd vdd sky130_fd_pr__pfet_01v8 w=35.2 l=0.5 nf=8 ad=5.104 as=6.38 pd=37.52 ps=46.9 $ eight 4.4 um fingers of xppd

* SCALED FIXED SINK GATE
* Codes 0 and 1 cut the fixed sink much further than the code, so the trim device carries more of
* the down current. A fixed sink that followed the code left the mismatch at 0.3 V near 3% at ss
* (doc/notes/pump-current-code.md). The finger current of xnsd is 0.25, 0.44 and 1.19 times that
* of xnref at codes 0, 1 and 3.
xpsf nfixed_scaled pbias_scaled vdd vdd sky130_fd_pr__pfet_01v8 w=52.8 l=0.5 nf=12 ad=7.656 as=8.932 pd=56.28 ps=65.66 $ twelve fingers of xpsd, 1.5 times its current
xnss nfixed_scaled ib_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ takes 40 uA back
xnst scale_sub ib_cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ takes 30 uA more at codes 0 and 1
xnsw3 nfixed_scaled icp1_b scale_sub vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, as xnsw1
xnsd nfixed_scaled nfixed_scaled vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight 2 um fingers of xnref

* BIAS SELECT
* At code 2 the up source and the fixed sink take their gates from pbias and ib_cp through closed
* switches, and the scaled reference is off.
xmpa pbias_main code2 pbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 100 ohm, small beside the reference diode
xmpb pbias_main code2_b pbias_scaled vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmpa
xmna nfixed code2 ib_cp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmpa
xmnb nfixed code2_b nfixed_scaled vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmpa

.ends cp
