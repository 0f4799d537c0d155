* sadring cosim wrapper check: bit order of the d_cosim instance
* Build first: make cosim-check (LOCK preset, ratio 8, band 5, code 151).

.model logic_model d_cosim simulation="../../build/cosim/sadring_cosim_check.so" delay=1p
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p input_load=1e-15

* first REF edge at 1 ns, clear of the start, and RST_N low across the first
* REF falling edge: the two-state model sees no reset edge otherwise
vref ref_a 0 pulse 0 0.7 1n 20p 20p 0.98n 2n
vfb fb_a 0 pulse 0 0.7 1.05n 20p 20p 0.98n 2n
vrst rst_a 0 pwl 0 0 2.5n 0 2.52n 0.7
vsgn sgn_a 0 pwl 0 0 21.5n 0 21.52n 0.7
vhigh high_a 0 0.7
vlow low_a 0 0

abridge [ref_a fb_a rst_a sgn_a high_a low_a] [ref fb rst_n sgn high low] to_digital

* in[63:8] = Q55..Q0 with Q = 3, in[7:0] = spare UPD DN UP SGN RST_N FB REF
alogic [low low low low low low low low low low low low low low low low
+       low low low low low low low low low low low low low low low low
+       low low low low low low low low low low low low low low low low
+       low low low low low high high high
+       low low low low sgn rst_n fb ref]
+      [o25 o24 o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12
+       o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] logic_model

aout [o25 o24 o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+    [a25 a24 a23 a22 a21 a20 a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] to_analog

.control
set num_threads=1
tran 10p 40n
let last = length(time) - 1
let reached = time[last] >= 40n - 1p

* D at 21 ns (ten updates with SGN low) and at the end (SGN high)
meas tran dm0 find v(a0) at=21n
meas tran dm1 find v(a1) at=21n
meas tran dm2 find v(a2) at=21n
meas tran dm3 find v(a3) at=21n
meas tran dm4 find v(a4) at=21n
meas tran dm5 find v(a5) at=21n
meas tran dm6 find v(a6) at=21n
meas tran dm7 find v(a7) at=21n
let d_mid = dm0 + 2*dm1 + 4*dm2 + 8*dm3 + 16*dm4 + 32*dm5 + 64*dm6 + 128*dm7
let d_end = v(a0)[last] + 2*v(a1)[last] + 4*v(a2)[last] + 8*v(a3)[last] + 16*v(a4)[last] + 32*v(a5)[last] + 64*v(a6)[last] + 128*v(a7)[last]
let b_end = v(a8)[last] + 2*v(a9)[last] + 4*v(a10)[last] + 8*v(a11)[last] + 16*v(a12)[last] + 32*v(a13)[last] + 64*v(a14)[last] + 128*v(a15)[last]
let p_end = v(a16)[last] + 2*v(a17)[last] + 4*v(a18)[last]
let enables = v(a20)[last] + v(a21)[last]
let state_end = v(a23)[last] + 2*v(a24)[last] + 4*v(a25)[last]
echo d_mid = $&d_mid
echo d_end = $&d_end
echo b_end = $&b_end
echo p_end = $&p_end
echo state_end = $&state_end
let good = reached & (d_mid >= 152) & (d_mid <= 155) & (d_end >= 146) & (d_end <= 150)
let good = good & (b_end = 63) & (p_end = 5) & (enables = 2) & (state_end = 4)
if good
  echo cosim_order = 1
else
  echo cosim_order = 0
end
.endc
.end
