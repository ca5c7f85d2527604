* Input offset of the sky130 differential pairs

.param itail=20u
.param vcmn={vdd-0.4} vcmp=0.4

* BIAS
* Drains are held at the gate common mode. With vdg = 0 the devices stay saturated at all three corners.
Vdd vdd 0 {vdd}
Vcmn cmn 0 {vcmn}
Vcmp cmp 0 {vcmp}

* DIFFERENTIAL INPUT
Vdiff diff 0 0
Eplus_n gan cmn diff 0 0.5
Eminus_n gbn cmn diff 0 -0.5
Eplus_p gap cmp diff 0 0.5
Eminus_p gbp cmp diff 0 -0.5

* NFET PAIRS
xnfet_small da_nfet_small db_nfet_small gan gbn s_nfet_small 0 pair_abba_nfet_small
Itail_nfet_small s_nfet_small 0 {itail}
Va_nfet_small cmn da_nfet_small 0
Vb_nfet_small cmn db_nfet_small 0

xnfet_typical da_nfet_typical db_nfet_typical gan gbn s_nfet_typical 0 pair_abba_nfet_typical
Itail_nfet_typical s_nfet_typical 0 {itail}
Va_nfet_typical cmn da_nfet_typical 0
Vb_nfet_typical cmn db_nfet_typical 0

xnfet_large da_nfet_large db_nfet_large gan gbn s_nfet_large 0 pair_abba_nfet_large
Itail_nfet_large s_nfet_large 0 {itail}
Va_nfet_large cmn da_nfet_large 0
Vb_nfet_large cmn db_nfet_large 0

* PFET PAIRS
xpfet_small da_pfet_small db_pfet_small gap gbp s_pfet_small vdd pair_abba_pfet_small
Itail_pfet_small vdd s_pfet_small {itail}
Va_pfet_small da_pfet_small cmp 0
Vb_pfet_small db_pfet_small cmp 0

xpfet_typical da_pfet_typical db_pfet_typical gap gbp s_pfet_typical vdd pair_abba_pfet_typical
Itail_pfet_typical vdd s_pfet_typical {itail}
Va_pfet_typical da_pfet_typical cmp 0
Vb_pfet_typical db_pfet_typical cmp 0

xpfet_large da_pfet_large db_pfet_large gap gbp s_pfet_large vdd pair_abba_pfet_large
Itail_pfet_large vdd s_pfet_large {itail}
Va_pfet_large da_pfet_large cmp 0
Vb_pfet_large db_pfet_large cmp 0

* CROSS-QUAD PAIRS
xcq_nfet_small da_cq_nfet_small db_cq_nfet_small gan gbn s_cq_nfet_small 0 pair_crossquad_nfet_small
Itail_cq_nfet_small s_cq_nfet_small 0 {itail}
Va_cq_nfet_small cmn da_cq_nfet_small 0
Vb_cq_nfet_small cmn db_cq_nfet_small 0

xcq_nfet_typical da_cq_nfet_typical db_cq_nfet_typical gan gbn s_cq_nfet_typical 0 pair_crossquad_nfet_typical
Itail_cq_nfet_typical s_cq_nfet_typical 0 {itail}
Va_cq_nfet_typical cmn da_cq_nfet_typical 0
Vb_cq_nfet_typical cmn db_cq_nfet_typical 0

xcq_pfet_large da_cq_pfet_large db_cq_pfet_large gap gbp s_cq_pfet_large vdd pair_crossquad_pfet_large
Itail_cq_pfet_large vdd s_cq_pfet_large {itail}
Va_cq_pfet_large da_cq_pfet_large cmp 0
Vb_cq_pfet_large db_cq_pfet_large cmp 0

.control
set num_threads=1
dc Vdiff -1m 1m 1m

* OFFSETS
* The offset is the input v(ga) - v(gb) that nulls the drain current difference, from its value
* and slope at zero input. The signed value is echoed beside the cell name.
foreach pair nfet_small nfet_typical nfet_large pfet_small pfet_typical pfet_large
  let imbalance = i(va_$pair) - i(vb_$pair)
  let offset = -2e-3*imbalance[1]/(imbalance[2] - imbalance[0])
  let offset_uv = 1e6*abs(offset)
  echo pair_abba_$pair $&offset V
  print offset_uv
end
foreach pair nfet_small nfet_typical pfet_large
  let imbalance = i(va_cq_$pair) - i(vb_cq_$pair)
  let offset = -2e-3*imbalance[1]/(imbalance[2] - imbalance[0])
  let offset_uv = 1e6*abs(offset)
  echo pair_crossquad_$pair $&offset V
  print offset_uv
end
.endc

.end
