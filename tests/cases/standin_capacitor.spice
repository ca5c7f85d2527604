* Ideal stand-ins for the capacitor arrays, with known group capacitances
* Capacitance from a plate to vss or to the other group must not reach the figure.

* B larger, C_A = 10 fF, C_B = 10.25 fF
.subckt capacitor_array_small ta ba tb bb vss
Ca ta ba 10f
Cb tb bb 10.25f
Cta ta vss 3f
Cba ba vss 2f
Ctb tb vss 1f
Cbb bb vss 4f
Ctatb ta tb 1f
Ctabb ta bb 0.5f
Ctbba tb ba 0.4f
Cbabb ba bb 0.7f
.ends capacitor_array_small

* A larger, C_A = 400 fF + 12 fF of wire coupling, C_B = 400 fF
.subckt capacitor_array_typical ta ba tb bb vss
Ca ta ba 400f
Cwire ta ba 12f
Cb tb bb 400f
Cta ta vss 40f
Cbb bb vss 60f
Ctabb ta bb 8f
.ends capacitor_array_typical

* B larger by 0.15 %, C_A = 5000 fF, C_B = 5007.5 fF
.subckt capacitor_array_large ta ba tb bb vss
Ca ta ba 5p
Cb tb bb 5.0075p
Cba ba vss 900f
Ctb tb vss 700f
Ctbba tb ba 30f
.ends capacitor_array_large
