* Stand-in two-stage op-amp of ideal elements, for the loop arithmetic of benches/loop.sp
.subckt motlay_opamp vdd vss inp inn outp outn vcm ibias
+ params: gm1=0.2m r1=5meg c1=50p gm2=1m r2=10k c2=0.5p gmc=1m rcm=1meg ccm=10p r3=1 c3=1e-18

* FIRST STAGE
G1P vss a inp inn {gm1/2}
G1N vss b inn inp {gm1/2}
R1P a vss {r1}
R1N b vss {r1}
C1P a vss {c1}
C1N b vss {c1}

* THIRD POLE
* Far out of band unless a case sets r3 and c3, for a phase that falls through -180 degrees.
R3P a a3 {r3}
R3N b b3 {r3}
C3P a3 vss {c3}
C3N b3 vss {c3}

* SECOND STAGE
* The output resistance is finite, so the probe must inject both a voltage and a current.
G2P vss outp a3 vss {gm2}
G2N vss outn b3 vss {gm2}
R2P outp vss {r2}
R2N outn vss {r2}
C2P outp vss {c2}
C2N outn vss {c2}

* COMMON-MODE LOOP
* The sense reads the outputs without loading them. Its RC filter sets the
* dominant pole of this loop.
BSENSE cmx vss v = (v(outp) + v(outn))/2
RSENSE cmx cms {rcm}
CSENSE cms vss {ccm}
GCP vss outp vcm cms {gmc}
GCN vss outn vcm cms {gmc}

* BIAS PIN
RBIAS ibias vss 100k

* NETS THAT THE BENCH NODESETS
* The loop bench starts the transistor op-amp's inner nets near their operating point, and
* ngspice refuses a nodeset on a net that does not exist, so each one is here, held to vss.
RNZA za vss 1g
RNZB zb vss 1g
RNPB pb vss 1g
RNCMC cmc vss 1g
RNCMR cmr vss 1g
RNTAIL tail vss 1g
RNCTAIL ctail vss 1g
RNKICK kick vss 1g
RNB7 b7 vss 1g
RNG7P g7p vss 1g
RNG7N g7n vss 1g
.ends motlay_opamp
