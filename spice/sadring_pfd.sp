* sadring_pfd: three-state PFD of kit flip-flops

.subckt sadring_pfd VDD VSS REF FB UP DN UPD START STOP

* raw up and down
* SLVT flip-flops: a short clock-to-Q keeps START and STOP close to the input edges
Xup VSS VDD REF VDD resetn VDD up_bar DFFASRHQNx1_ASAP7_75t_SL
Xdown VSS VDD FB VDD resetn VDD down_bar DFFASRHQNx1_ASAP7_75t_SL
Cw_up_bar up_bar VSS {0.15f*wire}
Cw_down_bar down_bar VSS {0.15f*wire}

* first edge and second edge
Xfirst VSS VDD up_bar down_bar first NAND2x1_ASAP7_75t_SL
Xsecond VSS VDD up_bar down_bar second NOR2x1_ASAP7_75t_SL
Xstart1 VSS VDD first start_bar INVx1_ASAP7_75t_SL
Xstart2 VSS VDD start_bar START INVx2_ASAP7_75t_SL
Xstop1 VSS VDD second stop_bar INVx1_ASAP7_75t_SL
Xstop2 VSS VDD stop_bar STOP INVx2_ASAP7_75t_SL
Cw_first first VSS {0.15f*wire}
Cw_second second VSS {0.15f*wire}
Cw_startn start_bar VSS {0.15f*wire}
Cw_stopn stop_bar VSS {0.15f*wire}

* reset delay
* Four inverters keep STOP high for about 50 ps at tt, long enough to clock
* the TDC samplers at every corner.
Xdelay1 VSS VDD stop_bar delay1 INVx1_ASAP7_75t_SL
Xdelay2 VSS VDD delay1 delay2 INVx1_ASAP7_75t_SL
Xdelay3 VSS VDD delay2 delay3 INVx1_ASAP7_75t_SL
Xdelay4 VSS VDD delay3 resetn INVx2_ASAP7_75t_SL
Xupd VSS VDD resetn UPD INVx2_ASAP7_75t_SL
Cw_delay1 delay1 VSS {0.15f*wire}
Cw_delay2 delay2 VSS {0.15f*wire}
Cw_delay3 delay3 VSS {0.15f*wire}
Cw_resetn resetn VSS {0.15f*wire}

* gated outputs
* x1 cells: UP and DN go only to the logic's bridges
* The extra inverter on the other side makes each gate close after its own
* flip-flop resets, so neither output glitches at the end of the cycle.
Xup_raw VSS VDD up_bar up_raw INVx1_ASAP7_75t_SL
Xdown_raw VSS VDD down_bar down_raw INVx1_ASAP7_75t_SL
Xupgate VSS VDD up_bar down_raw UP NOR2x1_ASAP7_75t_SL
Xdngate VSS VDD down_bar up_raw DN NOR2x1_ASAP7_75t_SL
Cw_up_raw up_raw VSS {0.15f*wire}
Cw_down_raw down_raw VSS {0.15f*wire}

* ports
Cw_UP UP VSS {1f*wire}
Cw_DN DN VSS {1f*wire}
Cw_UPD UPD VSS {1f*wire}
Cw_START START VSS {1f*wire}
Cw_STOP STOP VSS {1f*wire}

.ends sadring_pfd
