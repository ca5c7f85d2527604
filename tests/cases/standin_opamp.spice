* Stand-in two-stage op-amp of ideal elements, for the loop arithmetic of benches/loop.sp
.subckt motlay_opamp vdd vss inp inn outp outn vcm ibias
+ params: gm1=0.2m r1=5meg c1=50p gm2=1m r2=10k c2=0.5p gmc=1m rcm=1meg ccm=10p

* FIRST STAGE
G1P vss a inp inn {gm1/2}
G1N vss b inn inp {gm1/2}
R1P a vss {r1}
R1N b vss {r1}
C1P a vss {c1}
C1N b vss {c1}

* SECOND STAGE
* The output resistance is finite, so the probe must inject both a voltage and a current.
G2P vss outp a vss {gm2}
G2N vss outn b vss {gm2}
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
.ends motlay_opamp
