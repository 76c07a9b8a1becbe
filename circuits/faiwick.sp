* Faiwick top level
.subckt faiwick PAD OUT VREF VDD VSS

* pad structure on the supply pins
Xpad PAD SUM GATE VDD_P VSS_P VDD_T VSS_T pad_network
Xclamp VDD_C VSS_C clamp

* pad frame straps from the supply pins to pad_primary's spines, and the clamp's own path
Rvdd_strap VDD VDD_P {r_vdd_strap} tc1={tc_vdd_strap}
Rvss_strap VSS_P VSS {r_vss_strap} tc1={tc_vss_strap}
Rclamp_vdd VDD VDD_C {r_clamp_vdd} tc1={tc_clamp_vdd}
Rclamp_vss VSS_C VSS {r_clamp_vss} tc1={tc_clamp_vss}

* pad line and rail buses (0.5 Ohm each, metal)
Rline PAD SUM 0.5
Rbus_vdd VDD VDD_T 0.5
Rbus_vss VSS VSS_T 0.5

* TIA side
Xtia SUM GATE VREF OUT PB VDD_T VSS_T tia
Xbias PB VDD_T VSS_T bias

* estimated wire loads between blocks
* The drawn cells bring their own wiring from extraction, so none of these lies inside one.
* bond pad with its feed: the pad frame's PAD wiring less pad_primary's own, 544.8 less
* 397.5 fF in the merged netlists of `make extracted`, the kit's bond pad on its own stack
Cw_pad PAD VSS 147f
Cw_sum SUM VSS_T 20f
Cw_gate GATE VSS_T 5f
Cw_out OUT VSS_T 20f
Cw_pb PB VDD_T 10f
.ends faiwick
