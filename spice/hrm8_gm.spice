* ---------------------------------------------------------------------------
* hrm8_gm.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_gm RFP RFN IBIAS VDD VSS T1P T1N T2P T2N T3P T3N
*.PININFO RFP:B RFN:B IBIAS:B VDD:B VSS:B T1P:B T1N:B T2P:B T2N:B T3P:B T3N:B
Xmni1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1
Xmno1 PB IBIAS VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1
Xmni2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1
Xmno2 PB IBIAS VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=1
Xmpd PB PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1p1 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1p2 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1p3 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1p4 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1p5 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1n1 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1n2 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1n3 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1n4 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst1n5 SP1 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2p1 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2p2 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2p3 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2p4 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2p5 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2p6 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2p7 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2n1 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2n2 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2n3 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2n4 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2n5 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2n6 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst2n7 SP2 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3p1 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3p2 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3p3 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3p4 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3p5 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3n1 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3n2 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3n3 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3n4 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmst3n5 SP3 PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmsrep1 SPR PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmsrep2 SPR PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmsrep3 SPR PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmsrep4 SPR PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmsrep5 SPR PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmsrep6 SPR PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xmsrep7 SPR PB VDD VDD sg13_lv_pmos w=28u l=1.4u ng=4 m=1
Xt1pu1n T1P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1pu1p T1P RFP SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1pu2n T1P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1pu2p T1P RFP SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1pu3n T1P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1pu3p T1P RFP SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1pu4n T1P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1pu4p T1P RFP SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1pu5n T1P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1pu5p T1P RFP SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1nu1n T1N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1nu1p T1N RFN SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1nu2n T1N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1nu2p T1N RFN SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1nu3n T1N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1nu3p T1N RFN SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1nu4n T1N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1nu4p T1N RFN SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt1nu5n T1N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt1nu5p T1N RFN SP1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2pu1n T2P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2pu1p T2P RFP SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2pu2n T2P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2pu2p T2P RFP SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2pu3n T2P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2pu3p T2P RFP SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2pu4n T2P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2pu4p T2P RFP SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2pu5n T2P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2pu5p T2P RFP SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2pu6n T2P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2pu6p T2P RFP SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2pu7n T2P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2pu7p T2P RFP SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2nu1n T2N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2nu1p T2N RFN SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2nu2n T2N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2nu2p T2N RFN SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2nu3n T2N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2nu3p T2N RFN SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2nu4n T2N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2nu4p T2N RFN SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2nu5n T2N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2nu5p T2N RFN SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2nu6n T2N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2nu6p T2N RFN SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt2nu7n T2N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt2nu7p T2N RFN SP2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3pu1n T3P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3pu1p T3P RFP SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3pu2n T3P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3pu2p T3P RFP SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3pu3n T3P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3pu3p T3P RFP SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3pu4n T3P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3pu4p T3P RFP SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3pu5n T3P RFP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3pu5p T3P RFP SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3nu1n T3N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3nu1p T3N RFN SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3nu2n T3N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3nu2p T3N RFN SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3nu3n T3N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3nu3p T3N RFN SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3nu4n T3N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3nu4p T3N RFN SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xt3nu5n T3N RFN VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xt3nu5p T3N RFN SP3 VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrepu1n REP REP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xrepu1p REP REP SPR VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrepu2n REP REP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xrepu2p REP REP SPR VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrepu3n REP REP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xrepu3p REP REP SPR VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrepu4n REP REP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xrepu4p REP REP SPR VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrepu5n REP REP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xrepu5p REP REP SPR VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrepu6n REP REP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xrepu6p REP REP SPR VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrepu7n REP REP VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2 m=1
Xrepu7p REP REP SPR VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Xrfp REP RFP VSS rppd w=0.5u l=24u m=1 b=0
Xrfn REP RFN VSS rppd w=0.5u l=24u m=1 b=0
.ends
