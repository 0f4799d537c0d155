* sadring_dac: 8-bit resistor-string DAC with a two-level PMOS tree

* Decoder gates are lvt: with rvt, whose leakage is tiny when cold, the operating point of
* the whole DAC failed to converge at 0 C.
.subckt sadring_dac_inv VDD VSS A Y
Nn Y A VSS VSS nmos_lvt l=20n nfin=2  $ minimum logic: 16 switch gates and 0.5 fF a line
Np Y A VDD VDD pmos_lvt l=20n nfin=2
.ends sadring_dac_inv

.subckt sadring_dac_nor2 VDD VSS A B Y
Nna Y A VSS VSS nmos_lvt l=20n nfin=2
Nnb Y B VSS VSS nmos_lvt l=20n nfin=2
Npa mid A VDD VDD pmos_lvt l=20n nfin=2
Npb Y B mid VDD pmos_lvt l=20n nfin=2
Cw_mid mid VSS {0.15f*wire}
.ends sadring_dac_nor2

.subckt sadring_dac_nand2 VDD VSS A B Y
Nna Y A mid VSS nmos_lvt l=20n nfin=2
Nnb mid B VSS VSS nmos_lvt l=20n nfin=2
Npa Y A VDD VDD pmos_lvt l=20n nfin=2
Npb Y B VDD VDD pmos_lvt l=20n nfin=2
Cw_mid mid VSS {0.15f*wire}
.ends sadring_dac_nand2

* 4 to 16 decoder, outputs active low for the PMOS switches
.subckt sadring_dac_decode VDD VSS A0 A1 A2 A3 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15
xi0 VDD VSS A0 A0B sadring_dac_inv
xi1 VDD VSS A1 A1B sadring_dac_inv
xi2 VDD VSS A2 A2B sadring_dac_inv
xi3 VDD VSS A3 A3B sadring_dac_inv
Cw_a0b A0B VSS {0.15f*wire}
Cw_a1b A1B VSS {0.15f*wire}
Cw_a2b A2B VSS {0.15f*wire}
Cw_a3b A3B VSS {0.15f*wire}

* predecode, active high
xl0 VDD VSS A1 A0 L0 sadring_dac_nor2
xl1 VDD VSS A1 A0B L1 sadring_dac_nor2
xl2 VDD VSS A1B A0 L2 sadring_dac_nor2
xl3 VDD VSS A1B A0B L3 sadring_dac_nor2
xh0 VDD VSS A3 A2 H0 sadring_dac_nor2
xh1 VDD VSS A3 A2B H1 sadring_dac_nor2
xh2 VDD VSS A3B A2 H2 sadring_dac_nor2
xh3 VDD VSS A3B A2B H3 sadring_dac_nor2
Cw_l0 L0 VSS {0.15f*wire}
Cw_l1 L1 VSS {0.15f*wire}
Cw_l2 L2 VSS {0.15f*wire}
Cw_l3 L3 VSS {0.15f*wire}
Cw_h0 H0 VSS {0.15f*wire}
Cw_h1 H1 VSS {0.15f*wire}
Cw_h2 H2 VSS {0.15f*wire}
Cw_h3 H3 VSS {0.15f*wire}

xy0 VDD VSS H0 L0 Y0 sadring_dac_nand2
xy1 VDD VSS H0 L1 Y1 sadring_dac_nand2
xy2 VDD VSS H0 L2 Y2 sadring_dac_nand2
xy3 VDD VSS H0 L3 Y3 sadring_dac_nand2
xy4 VDD VSS H1 L0 Y4 sadring_dac_nand2
xy5 VDD VSS H1 L1 Y5 sadring_dac_nand2
xy6 VDD VSS H1 L2 Y6 sadring_dac_nand2
xy7 VDD VSS H1 L3 Y7 sadring_dac_nand2
xy8 VDD VSS H2 L0 Y8 sadring_dac_nand2
xy9 VDD VSS H2 L1 Y9 sadring_dac_nand2
xy10 VDD VSS H2 L2 Y10 sadring_dac_nand2
xy11 VDD VSS H2 L3 Y11 sadring_dac_nand2
xy12 VDD VSS H3 L0 Y12 sadring_dac_nand2
xy13 VDD VSS H3 L1 Y13 sadring_dac_nand2
xy14 VDD VSS H3 L2 Y14 sadring_dac_nand2
xy15 VDD VSS H3 L3 Y15 sadring_dac_nand2
.ends sadring_dac_decode

* One segment: 16 unit resistors, their fine switches onto the group node, and the
* coarse switch from the group node to the output. Tap k of the segment is BOT plus k units.
.subckt sadring_dac_segment VDD VSS BOT TOP F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C OUT
Rs0 BOT t1 {75*rfac}  $ 75 ohm units: half-LSB settling in 1 ns at ss, 6.8 uA in the string
Rs1 t1 t2 {75*rfac}
Rs2 t2 t3 {75*rfac}
Rs3 t3 t4 {75*rfac}
Rs4 t4 t5 {75*rfac}
Rs5 t5 t6 {75*rfac}
Rs6 t6 t7 {75*rfac}
Rs7 t7 t8 {75*rfac}
Rs8 t8 t9 {75*rfac}
Rs9 t9 t10 {75*rfac}
Rs10 t10 t11 {75*rfac}
Rs11 t11 t12 {75*rfac}
Rs12 t12 t13 {75*rfac}
Rs13 t13 t14 {75*rfac}
Rs14 t14 t15 {75*rfac}
Rs15 t15 TOP {75*rfac}
Cw_t1 t1 VSS {0.15f*wire}
Cw_t2 t2 VSS {0.15f*wire}
Cw_t3 t3 VSS {0.15f*wire}
Cw_t4 t4 VSS {0.15f*wire}
Cw_t5 t5 VSS {0.15f*wire}
Cw_t6 t6 VSS {0.15f*wire}
Cw_t7 t7 VSS {0.15f*wire}
Cw_t8 t8 VSS {0.15f*wire}
Cw_t9 t9 VSS {0.15f*wire}
Cw_t10 t10 VSS {0.15f*wire}
Cw_t11 t11 VSS {0.15f*wire}
Cw_t12 t12 VSS {0.15f*wire}
Cw_t13 t13 VSS {0.15f*wire}
Cw_t14 t14 VSS {0.15f*wire}
Cw_t15 t15 VSS {0.15f*wire}

* fine switches
Nf0 BOT F0 group VDD pmos_lvt l=20n nfin=2  $ lvt: leakage of the 15 open switches stays under 0.15 LSB
Nf1 t1 F1 group VDD pmos_lvt l=20n nfin=2
Nf2 t2 F2 group VDD pmos_lvt l=20n nfin=2
Nf3 t3 F3 group VDD pmos_lvt l=20n nfin=2
Nf4 t4 F4 group VDD pmos_lvt l=20n nfin=2
Nf5 t5 F5 group VDD pmos_lvt l=20n nfin=2
Nf6 t6 F6 group VDD pmos_lvt l=20n nfin=2
Nf7 t7 F7 group VDD pmos_lvt l=20n nfin=2
Nf8 t8 F8 group VDD pmos_lvt l=20n nfin=2
Nf9 t9 F9 group VDD pmos_lvt l=20n nfin=2
Nf10 t10 F10 group VDD pmos_lvt l=20n nfin=2
Nf11 t11 F11 group VDD pmos_lvt l=20n nfin=2
Nf12 t12 F12 group VDD pmos_lvt l=20n nfin=2
Nf13 t13 F13 group VDD pmos_lvt l=20n nfin=2
Nf14 t14 F14 group VDD pmos_lvt l=20n nfin=2
Nf15 t15 F15 group VDD pmos_lvt l=20n nfin=2
Cw_group group VSS {0.5f*wire}

Nc group C OUT VDD pmos_lvt l=20n nfin=4  $ twice the fine switch, it carries the output node alone
.ends sadring_dac_segment

.subckt sadring_dac VDD VSS VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VOUT

* Quiet supply for the decoders and the switch bodies. The switch gates couple their
* supply into VOUT, so it is filtered at 4 MHz. The decoders draw only leakage (under
* 0.2 uA at ss 105 C), and a code change takes its charge from Cq.
Rq VDD vq {20k*rfac}
Cq vq VSS {2p*cfac}  $ a code change droops it by about 15 mV
Cw_vq vq VSS {0.5f*wire}

xfine vq VSS D0 D1 D2 D3 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 sadring_dac_decode
xcoarse vq VSS D4 D5 D6 D7 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 sadring_dac_decode
Cw_f0 F0 VSS {0.5f*wire}
Cw_f1 F1 VSS {0.5f*wire}
Cw_f2 F2 VSS {0.5f*wire}
Cw_f3 F3 VSS {0.5f*wire}
Cw_f4 F4 VSS {0.5f*wire}
Cw_f5 F5 VSS {0.5f*wire}
Cw_f6 F6 VSS {0.5f*wire}
Cw_f7 F7 VSS {0.5f*wire}
Cw_f8 F8 VSS {0.5f*wire}
Cw_f9 F9 VSS {0.5f*wire}
Cw_f10 F10 VSS {0.5f*wire}
Cw_f11 F11 VSS {0.5f*wire}
Cw_f12 F12 VSS {0.5f*wire}
Cw_f13 F13 VSS {0.5f*wire}
Cw_f14 F14 VSS {0.5f*wire}
Cw_f15 F15 VSS {0.5f*wire}
Cw_c0 C0 VSS {0.5f*wire}
Cw_c1 C1 VSS {0.5f*wire}
Cw_c2 C2 VSS {0.5f*wire}
Cw_c3 C3 VSS {0.5f*wire}
Cw_c4 C4 VSS {0.5f*wire}
Cw_c5 C5 VSS {0.5f*wire}
Cw_c6 C6 VSS {0.5f*wire}
Cw_c7 C7 VSS {0.5f*wire}
Cw_c8 C8 VSS {0.5f*wire}
Cw_c9 C9 VSS {0.5f*wire}
Cw_c10 C10 VSS {0.5f*wire}
Cw_c11 C11 VSS {0.5f*wire}
Cw_c12 C12 VSS {0.5f*wire}
Cw_c13 C13 VSS {0.5f*wire}
Cw_c14 C14 VSS {0.5f*wire}
Cw_c15 C15 VSS {0.5f*wire}

* string, VREFL to VREFH in 16 segments
x0 vq VSS VREFL s1 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 VOUT sadring_dac_segment
x1 vq VSS s1 s2 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C1 VOUT sadring_dac_segment
x2 vq VSS s2 s3 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C2 VOUT sadring_dac_segment
x3 vq VSS s3 s4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C3 VOUT sadring_dac_segment
x4 vq VSS s4 s5 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C4 VOUT sadring_dac_segment
x5 vq VSS s5 s6 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C5 VOUT sadring_dac_segment
x6 vq VSS s6 s7 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C6 VOUT sadring_dac_segment
x7 vq VSS s7 s8 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C7 VOUT sadring_dac_segment
x8 vq VSS s8 s9 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C8 VOUT sadring_dac_segment
x9 vq VSS s9 s10 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C9 VOUT sadring_dac_segment
x10 vq VSS s10 s11 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C10 VOUT sadring_dac_segment
x11 vq VSS s11 s12 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C11 VOUT sadring_dac_segment
x12 vq VSS s12 s13 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C12 VOUT sadring_dac_segment
x13 vq VSS s13 s14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C13 VOUT sadring_dac_segment
x14 vq VSS s14 s15 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C14 VOUT sadring_dac_segment
x15 vq VSS s15 VREFH F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C15 VOUT sadring_dac_segment
Cw_s1 s1 VSS {0.15f*wire}
Cw_s2 s2 VSS {0.15f*wire}
Cw_s3 s3 VSS {0.15f*wire}
Cw_s4 s4 VSS {0.15f*wire}
Cw_s5 s5 VSS {0.15f*wire}
Cw_s6 s6 VSS {0.15f*wire}
Cw_s7 s7 VSS {0.15f*wire}
Cw_s8 s8 VSS {0.15f*wire}
Cw_s9 s9 VSS {0.15f*wire}
Cw_s10 s10 VSS {0.15f*wire}
Cw_s11 s11 VSS {0.15f*wire}
Cw_s12 s12 VSS {0.15f*wire}
Cw_s13 s13 VSS {0.15f*wire}
Cw_s14 s14 VSS {0.15f*wire}
Cw_s15 s15 VSS {0.15f*wire}
Cw_vout VOUT VSS {1f*wire}
.ends sadring_dac
