* Active-RC first integrator with return-to-zero current DAC, sky130
.subckt motlay_integrator vdd vss inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn

XOA vdd vss sump sumn outp outn vcm ibias motlay_opamp

* INPUT RESISTORS
* Every resistor of the cell is built from one unit (1.41 x 24.85 um, 6 kOhm), so
* I_fb*R_in follows the sheet and head resistance of the kit at every corner.
XRIP1 inp rip1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRIP2 rip1 sump vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRIN1 inn rin1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRIN2 rin1 sumn vss sky130_fd_pr__res_high_po w=1.41 l=24.85

* INTEGRATING CAPACITORS
XCOP sump outn sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25 m=16 mult=16
XCON sumn outp sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25 m=16 mult=16

* DAC REFERENCE
* The loop holds rs at vcm, so 36 units carry I_r = vcm/(18 R_in) and the DAC,
* ten times that, gives I_fb*R_in = vcm*10/18 = 0.5 V. XCM splits the poles at og
* and pd, and the OTA runs on 0.31 uA so that the loop crosses unity at about
* 0.25 MHz, below the pole at rs. A shunt capacitor at og with a 2.5 uA tail left
* the loop crossing at 5 MHz with negative margin, and it oscillated at every
* corner. XMR is eight units wide to stay in saturation at ss and -40 C, where pd
* sits at 0.09 V.
XMOT otail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 mult=1
XMOA od vcm otail vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 mult=1
XMOB og rs otail vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 mult=1
XMOC od od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 mult=1
XMOD og od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 mult=1
XMR pd og vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8
XCM og pd sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 m=8 mult=8
XRPD1 vdd rpd1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD2 rpd1 rpd2 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD3 rpd2 rpd3 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD4 rpd3 rpd4 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD5 rpd4 rpd5 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD6 rpd5 rpd6 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD7 rpd6 rpd7 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD8 rpd7 rpd8 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD9 rpd8 rpd9 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPD10 rpd9 pds vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XMPD pd pd pds vdd sky130_fd_pr__pfet_01v8 w=10 l=5 m=8 mult=8
XRPA1 vdd rpa1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA2 rpa1 rpa2 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA3 rpa2 rpa3 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA4 rpa3 rpa4 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA5 rpa4 rpa5 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA6 rpa5 rpa6 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA7 rpa6 rpa7 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA8 rpa7 rpa8 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA9 rpa8 rpa9 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPA10 rpa9 pas vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XMPA rs pd pas vdd sky130_fd_pr__pfet_01v8 w=10 l=5 m=8 mult=8
XRREF1 rs rref1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF2 rref1 rref2 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF3 rref2 rref3 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF4 rref3 rref4 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF5 rref4 rref5 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF6 rref5 rref6 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF7 rref6 rref7 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF8 rref7 rref8 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF9 rref8 rref9 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF10 rref9 rref10 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF11 rref10 rref11 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF12 rref11 rref12 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF13 rref12 rref13 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF14 rref13 rref14 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF15 rref14 rref15 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF16 rref15 rref16 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF17 rref16 rref17 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF18 rref17 rref18 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF19 rref18 rref19 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF20 rref19 rref20 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF21 rref20 rref21 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF22 rref21 rref22 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF23 rref22 rref23 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF24 rref23 rref24 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF25 rref24 rref25 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF26 rref25 rref26 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF27 rref26 rref27 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF28 rref27 rref28 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF29 rref28 rref29 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF30 rref29 rref30 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF31 rref30 rref31 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF32 rref31 rref32 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF33 rref32 rref33 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF34 rref33 rref34 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF35 rref34 rref35 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRREF36 rref35 vss vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB1 vdd rpb1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB2 rpb1 rpb2 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB3 rpb2 rpb3 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB4 rpb3 rpb4 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB5 rpb4 rpb5 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB6 rpb5 rpb6 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB7 rpb6 rpb7 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB8 rpb7 rpb8 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB9 rpb8 rpb9 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRPB10 rpb9 pbs vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XMPB nd pd pbs vdd sky130_fd_pr__pfet_01v8 w=10 l=5 m=8 mult=8
XMND nd nd nds vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 mult=4
XRND1 nds rnd1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND2 rnd1 rnd2 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND3 rnd2 rnd3 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND4 rnd3 rnd4 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND5 rnd4 rnd5 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND6 rnd5 rnd6 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND7 rnd6 rnd7 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND8 rnd7 rnd8 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND9 rnd8 rnd9 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND10 rnd9 rnd10 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND11 rnd10 rnd11 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND12 rnd11 rnd12 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND13 rnd12 rnd13 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND14 rnd13 rnd14 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND15 rnd14 rnd15 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND16 rnd15 rnd16 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND17 rnd16 rnd17 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND18 rnd17 rnd18 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND19 rnd18 rnd19 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRND20 rnd19 vss vss sky130_fd_pr__res_high_po w=1.41 l=24.85

* GATE-LINE FILTERS
* The reference branches are ten times smaller than the DAC, so their noise is
* multiplied by ten. dacp and dacn take bypass capacitors outside the cell, and
* these resistors set the filter corner with them.
XRFP pd dacp vss sky130_fd_pr__res_high_po w=0.35 l=200
XRFN nd dacn vss sky130_fd_pr__res_high_po w=0.35 l=200

* PMOS SOURCE
* The cascode shares the gate line, and its W/L is five times that of the source
* device, so the source keeps 0.15 to 0.21 V of V_sd. With dacp bypassed to vdd
* the node between them follows vdd, which keeps the large device's drain
* capacitance from coupling supply ripple into the summing node. The cascode is
* no wider, because its own drain junction to the n-well couples vdd into dpd.
XRDP vdd dps vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XMDP dpc dacp dps vdd sky130_fd_pr__pfet_01v8 w=10 l=5 m=80 mult=80
XMDC dpd dacp dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=20 mult=20

* SOURCE SWITCHES
* Low-Vt, because a regular-Vt switch with its n-well on vdd has |V_th| above vcm at
* ss and -40 C, so it saturates and takes the cascode's V_sd.
XSPU dpd upb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XSPD dpd dnb sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XSPZ dpd rzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35

* NMOS SINK
* The sink steers through low-Vt PMOS switches on the inverted drives, as the source
* does. The switch that is on then has its gate on vss and V_sg = vcm, so supply ripple
* never reaches its channel. An NMOS switch on a drive from vdd saturates at ss, -40 C
* and 1.62 V and its source follows the ripple, which dnd's junction turns into
* current into the summing node.
XRDN1 dns rdn1 vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRDN2 rdn1 vss vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XMDN dnd dacn dns vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=40 mult=40
XSNU dnd upb sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=4 mult=4
XSND dnd dnb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=4 mult=4
XSNZ dnd rzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=4 mult=4

* SWITCH DRIVERS
* Every switch is PMOS, so every switch takes the inverted drives.
XIUP upb up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIUN upb up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIDP dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIDN dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIZP rzb rz vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XIZN rzb rz vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* DUMMIES
* The dummy gates that close each diffusion island of the drawn parts, tied off to the rail.
* Written by `motlay dummies motlay_integrator --kit sky130`, and held equal to it by a test.
XD1_switch_su sump vdd sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD2_switch_su sump vdd sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD1_switch_sz vcm vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD2_switch_sz vcm vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD1_switch_sd sumn vdd sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD2_switch_sd sumn vdd sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD1_switch_pd dpd vdd dpd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD2_switch_pd sump vdd sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD1_switch_pz dpd vdd dpd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD2_switch_pz vcm vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD1_switch_pu dpd vdd dpd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD2_switch_pu sumn vdd sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XD1_dac_p1 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD2_dac_p1 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD3_dac_p1 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD4_dac_p1 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD5_dac_p1 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD6_dac_p1 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD7_dac_p1 pd vdd pd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD8_dac_p1 pd vdd pd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD9_dac_p1 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD10_dac_p1 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD11_dac_p1 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD12_dac_p1 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD13_dac_p1 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD14_dac_p1 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD1_dac_p2 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD2_dac_p2 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD3_dac_p2 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD4_dac_p2 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD5_dac_p2 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD6_dac_p2 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD7_dac_p2 pd vdd pd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD8_dac_p2 pd vdd pd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD9_dac_p2 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD10_dac_p2 nd vdd nd vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD11_dac_p2 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD12_dac_p2 rs vdd rs vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD13_dac_p2 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD14_dac_p2 dpc vdd dpc vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XD1_dac_cascode dpd vdd dpd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25
XD2_dac_cascode dpd vdd dpd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25
XD1_dac_n1 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD2_dac_n1 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD3_dac_n1 nd vss nd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD4_dac_n1 nd vss nd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD5_dac_n1 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD6_dac_n1 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD1_dac_n2 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD2_dac_n2 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD3_dac_n2 nd vss nd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD4_dac_n2 nd vss nd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD5_dac_n2 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD6_dac_n2 dnd vss dnd vss sky130_fd_pr__nfet_01v8 w=10 l=10
XD1_ref_pair od vss od vss sky130_fd_pr__nfet_01v8 w=2 l=4
XD2_ref_pair og vss og vss sky130_fd_pr__nfet_01v8 w=2 l=4
XD3_ref_pair og vss og vss sky130_fd_pr__nfet_01v8 w=2 l=4
XD4_ref_pair od vss od vss sky130_fd_pr__nfet_01v8 w=2 l=4
XD1_ref_load od vdd od vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XD2_ref_load od vdd od vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XD1_ref_sink pd vss pd vss sky130_fd_pr__nfet_01v8 w=4 l=4
XD2_ref_sink pd vss pd vss sky130_fd_pr__nfet_01v8 w=4 l=4
XD2_ref_tail otail vss otail vss sky130_fd_pr__nfet_01v8 w=1 l=4
XD1_driver_p dnb vdd dnb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD2_driver_p rzb vdd rzb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD3_driver_p upb vdd upb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD4_driver_p upb vdd upb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD5_driver_p rzb vdd rzb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD6_driver_p dnb vdd dnb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD1_driver_n dnb vss dnb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD2_driver_n rzb vss rzb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD3_driver_n upb vss upb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD4_driver_n upb vss upb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD5_driver_n rzb vss rzb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD6_driver_n dnb vss dnb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends motlay_integrator
