# Supply ripple at the ring

The ripple bench (benches/ripple.sp) puts 10 mV of peak ripple on VDD at 10, 20, 50, 100,
150 and 200 MHz and reads the ring's own frequency deviation at its lowest and highest band,
at mid code, through the real bias, DAC, regulator and band drivers. Its row is the worst
deviation over the sweep. It costs 17 to 37 CPU-minutes a run, so it runs outside CI as
`make ripple`.

These figures come from `make ripple` at 756c9d6 (schematic, the release 1.0 circuits, run on
2026-12-23 beside other work), typed in from its spec/values.csv files.

| corner | 0 °C, wire 1 | 0 °C, wire 2 | 105 °C, wire 1 | 105 °C, wire 2 |
|---|---|---|---|---|
| tt | 0.0280 % | 0.0281 % | 0.0316 % | 0.0321 % |
| ss | 0.0303 % | 0.0304 % | 0.0317 % | 0.0321 % |
| ff | 0.0236 % | 0.0240 % | 0.0306 % | 0.0308 % |

The limit is 0.05 %, so every condition meets it, with 36 % margin at the worst (ss, 105 °C,
wire 2). The worst frequency is 200 MHz at every condition. At tt 25 °C and wire 1, a run of
the same bench gave 0.0286 % at 200 MHz and 0.0099 % at 10 MHz for the lowest band, and the
deviation at CKOUT, which adds the VDD-domain buffer's delay modulation and is budgeted in
supply-induced jitter, was 0.059 % at 200 MHz.

Release 0.2's regulator and VREF path on the same ring gave 0.15 to 0.19 %. The release 1.0
regulator cancels its supply currents and cascodes its mirror, and the DAC decoder runs
from a filtered supply (doc/failures.md, Regulator and VREF path 0.3).
