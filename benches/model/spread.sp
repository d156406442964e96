* model spread: the filter's resistors and capacitors as separate instances, for their mismatch, VDD {vdd} V
* Every device is biased at VDD with its body at VSS, as in the filter, and read at 8 GHz.
.options reltol=1e-4

* stage resistors, far ends at VDD
Vend end 0 {vdd}
Vr0 r0 0 dc {vdd} ac 1
XR0 r0 end 0 rppd w=4u l=3.58u b=0
Vr1 r1 0 dc {vdd} ac 1
XR1 r1 end 0 rppd w=4u l=3.58u b=0
Vr2 r2 0 dc {vdd} ac 1
XR2 r2 end 0 rppd w=4u l=3.58u b=0
Vr3 r3 0 dc {vdd} ac 1
XR3 r3 end 0 rppd w=4u l=3.58u b=0
Vr4 r4 0 dc {vdd} ac 1
XR4 r4 end 0 rppd w=4u l=3.58u b=0
Vr5 r5 0 dc {vdd} ac 1
XR5 r5 end 0 rppd w=4u l=3.58u b=0
Vr6 r6 0 dc {vdd} ac 1
XR6 r6 end 0 rppd w=4u l=3.58u b=0
Vr7 r7 0 dc {vdd} ac 1
XR7 r7 end 0 rppd w=4u l=3.58u b=0
Vr8 r8 0 dc {vdd} ac 1
XR8 r8 end 0 rppd w=4u l=3.58u b=0
Vr9 r9 0 dc {vdd} ac 1
XR9 r9 end 0 rppd w=4u l=3.58u b=0
Vr10 r10 0 dc {vdd} ac 1
XR10 r10 end 0 rppd w=4u l=3.58u b=0
Vr11 r11 0 dc {vdd} ac 1
XR11 r11 end 0 rppd w=4u l=3.58u b=0

* stage 1 capacitor halves
Va0 a0 0 dc {vdd} ac 1
XCA0 a0 0 cap_cmim w=5.95u l=5.95u
Va1 a1 0 dc {vdd} ac 1
XCA1 a1 0 cap_cmim w=5.95u l=5.95u
Va2 a2 0 dc {vdd} ac 1
XCA2 a2 0 cap_cmim w=5.95u l=5.95u
Va3 a3 0 dc {vdd} ac 1
XCA3 a3 0 cap_cmim w=5.95u l=5.95u
Va4 a4 0 dc {vdd} ac 1
XCA4 a4 0 cap_cmim w=5.95u l=5.95u
Va5 a5 0 dc {vdd} ac 1
XCA5 a5 0 cap_cmim w=5.95u l=5.95u
Va6 a6 0 dc {vdd} ac 1
XCA6 a6 0 cap_cmim w=5.95u l=5.95u
Va7 a7 0 dc {vdd} ac 1
XCA7 a7 0 cap_cmim w=5.95u l=5.95u
Va8 a8 0 dc {vdd} ac 1
XCA8 a8 0 cap_cmim w=5.95u l=5.95u
Va9 a9 0 dc {vdd} ac 1
XCA9 a9 0 cap_cmim w=5.95u l=5.95u
Va10 a10 0 dc {vdd} ac 1
XCA10 a10 0 cap_cmim w=5.95u l=5.95u
Va11 a11 0 dc {vdd} ac 1
XCA11 a11 0 cap_cmim w=5.95u l=5.95u

* stage 2 capacitor halves
Vb0 b0 0 dc {vdd} ac 1
XCB0 b0 0 cap_cmim w=5.02u l=5.02u
Vb1 b1 0 dc {vdd} ac 1
XCB1 b1 0 cap_cmim w=5.02u l=5.02u
Vb2 b2 0 dc {vdd} ac 1
XCB2 b2 0 cap_cmim w=5.02u l=5.02u
Vb3 b3 0 dc {vdd} ac 1
XCB3 b3 0 cap_cmim w=5.02u l=5.02u
Vb4 b4 0 dc {vdd} ac 1
XCB4 b4 0 cap_cmim w=5.02u l=5.02u
Vb5 b5 0 dc {vdd} ac 1
XCB5 b5 0 cap_cmim w=5.02u l=5.02u
Vb6 b6 0 dc {vdd} ac 1
XCB6 b6 0 cap_cmim w=5.02u l=5.02u
Vb7 b7 0 dc {vdd} ac 1
XCB7 b7 0 cap_cmim w=5.02u l=5.02u
Vb8 b8 0 dc {vdd} ac 1
XCB8 b8 0 cap_cmim w=5.02u l=5.02u
Vb9 b9 0 dc {vdd} ac 1
XCB9 b9 0 cap_cmim w=5.02u l=5.02u
Vb10 b10 0 dc {vdd} ac 1
XCB10 b10 0 cap_cmim w=5.02u l=5.02u
Vb11 b11 0 dc {vdd} ac 1
XCB11 b11 0 cap_cmim w=5.02u l=5.02u

.control
set num_threads=1
ac lin 1 8e9 8e9
let omega = 2 * pi * 8e9
let r0_ohm = 1 / real(-i(vr0))
echo "r0_ohm = $&r0_ohm"
let r1_ohm = 1 / real(-i(vr1))
echo "r1_ohm = $&r1_ohm"
let r2_ohm = 1 / real(-i(vr2))
echo "r2_ohm = $&r2_ohm"
let r3_ohm = 1 / real(-i(vr3))
echo "r3_ohm = $&r3_ohm"
let r4_ohm = 1 / real(-i(vr4))
echo "r4_ohm = $&r4_ohm"
let r5_ohm = 1 / real(-i(vr5))
echo "r5_ohm = $&r5_ohm"
let r6_ohm = 1 / real(-i(vr6))
echo "r6_ohm = $&r6_ohm"
let r7_ohm = 1 / real(-i(vr7))
echo "r7_ohm = $&r7_ohm"
let r8_ohm = 1 / real(-i(vr8))
echo "r8_ohm = $&r8_ohm"
let r9_ohm = 1 / real(-i(vr9))
echo "r9_ohm = $&r9_ohm"
let r10_ohm = 1 / real(-i(vr10))
echo "r10_ohm = $&r10_ohm"
let r11_ohm = 1 / real(-i(vr11))
echo "r11_ohm = $&r11_ohm"
let ca0_ff = imag(-i(va0)) / omega * 1e15
echo "ca0_ff = $&ca0_ff"
let ca1_ff = imag(-i(va1)) / omega * 1e15
echo "ca1_ff = $&ca1_ff"
let ca2_ff = imag(-i(va2)) / omega * 1e15
echo "ca2_ff = $&ca2_ff"
let ca3_ff = imag(-i(va3)) / omega * 1e15
echo "ca3_ff = $&ca3_ff"
let ca4_ff = imag(-i(va4)) / omega * 1e15
echo "ca4_ff = $&ca4_ff"
let ca5_ff = imag(-i(va5)) / omega * 1e15
echo "ca5_ff = $&ca5_ff"
let ca6_ff = imag(-i(va6)) / omega * 1e15
echo "ca6_ff = $&ca6_ff"
let ca7_ff = imag(-i(va7)) / omega * 1e15
echo "ca7_ff = $&ca7_ff"
let ca8_ff = imag(-i(va8)) / omega * 1e15
echo "ca8_ff = $&ca8_ff"
let ca9_ff = imag(-i(va9)) / omega * 1e15
echo "ca9_ff = $&ca9_ff"
let ca10_ff = imag(-i(va10)) / omega * 1e15
echo "ca10_ff = $&ca10_ff"
let ca11_ff = imag(-i(va11)) / omega * 1e15
echo "ca11_ff = $&ca11_ff"
let cb0_ff = imag(-i(vb0)) / omega * 1e15
echo "cb0_ff = $&cb0_ff"
let cb1_ff = imag(-i(vb1)) / omega * 1e15
echo "cb1_ff = $&cb1_ff"
let cb2_ff = imag(-i(vb2)) / omega * 1e15
echo "cb2_ff = $&cb2_ff"
let cb3_ff = imag(-i(vb3)) / omega * 1e15
echo "cb3_ff = $&cb3_ff"
let cb4_ff = imag(-i(vb4)) / omega * 1e15
echo "cb4_ff = $&cb4_ff"
let cb5_ff = imag(-i(vb5)) / omega * 1e15
echo "cb5_ff = $&cb5_ff"
let cb6_ff = imag(-i(vb6)) / omega * 1e15
echo "cb6_ff = $&cb6_ff"
let cb7_ff = imag(-i(vb7)) / omega * 1e15
echo "cb7_ff = $&cb7_ff"
let cb8_ff = imag(-i(vb8)) / omega * 1e15
echo "cb8_ff = $&cb8_ff"
let cb9_ff = imag(-i(vb9)) / omega * 1e15
echo "cb9_ff = $&cb9_ff"
let cb10_ff = imag(-i(vb10)) / omega * 1e15
echo "cb10_ff = $&cb10_ff"
let cb11_ff = imag(-i(vb11)) / omega * 1e15
echo "cb11_ff = $&cb11_ff"
.endc
.end
