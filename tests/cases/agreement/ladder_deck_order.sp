dac10 ladder linearity operating points
* Tighter tolerances lose the operating point at -40 C, and these resolve 1e-5 LSB.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

* supplies and reference
VAVDD avdd 0 1.8
VREFSRC vref_src 0 1.2
RREF vref_src vref 2.0
VLADDER vref vref_pin 0
IBIAS avdd ibias 5u

* bias, with the branches of the buffer and trim DAC returned to AVDD
XBIAS ibias avdd ib_ota avdd avdd avdd 0 bias

* replica loop
XREP vref vs 0 m half avdd avdd vs_replica
XOTA m half vs ib_ota avdd avdd 0 vs_ota

* code inputs through 1 kOhm
VC0 c0_src 0 0
RC0 c0_src c0 1k
VC1 c1_src 0 0
RC1 c1_src c1 1k
VC2 c2_src 0 0
RC2 c2_src c2 1k
VC3 c3_src 0 0
RC3 c3_src c3 1k
VC4 c4_src 0 0
RC4 c4_src c4 1k
VC5 c5_src 0 0
RC5 c5_src c5 1k
VC6 c6_src 0 0
RC6 c6_src c6 1k
VC7 c7_src 0 0
RC7 c7_src c7 1k
VC8 c8_src 0 0
RC8 c8_src c8 1k
VC9 c9_src 0 0
RC9 c9_src c9 1k

* drivers, the termination's held low
XDRV0 c0 gp0 gn0 avdd vs 0 switch_driver
XDRV1 c1 gp1 gn1 avdd vs 0 switch_driver
XDRV2 c2 gp2 gn2 avdd vs 0 switch_driver
XDRV3 c3 gp3 gn3 avdd vs 0 switch_driver
XDRV4 c4 gp4 gn4 avdd vs 0 switch_driver
XDRV5 c5 gp5 gn5 avdd vs 0 switch_driver
XDRV6 c6 gp6 gn6 avdd vs 0 switch_driver
XDRV7 c7 gp7 gn7 avdd vs 0 switch_driver
XDRV8 c8 gp8 gn8 avdd vs 0 switch_driver
XDRV9 c9 gp9 gn9 avdd vs 0 switch_driver
XDRVT 0 gpt gnt avdd vs 0 switch_driver

* ladder
XLAD vref_pin 0 tap gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gpt gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gnt ladder_array

.control
set num_threads=1
set numdgt=15
* code 0
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=0
alter vc6 dc=0
alter vc7 dc=0
alter vc8 dc=0
alter vc9 dc=0
op
echo "code 0" > probes.txt
print v(vref_pin) v(tap) i(vladder) v(vs) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.n6) v(xlad.n7) v(xlad.n8) v(xlad.r1_m) v(xlad.r2_m) v(xlad.r3_m) v(xlad.r4_m) v(xlad.r5_m) v(xlad.r6_m) v(xlad.r7_m) v(xlad.r8_m) v(xlad.r9_m) v(xlad.s0) v(xlad.s1) v(xlad.s2) v(xlad.s3) v(xlad.s4) v(xlad.s5) v(xlad.s6) v(xlad.s7) v(xlad.s8) v(xlad.s9) v(xlad.st) >> probes.txt
* code 1023
alter vc0 dc=1.8
alter vc1 dc=1.8
alter vc2 dc=1.8
alter vc3 dc=1.8
alter vc4 dc=1.8
alter vc5 dc=1.8
alter vc6 dc=1.8
alter vc7 dc=1.8
alter vc8 dc=1.8
alter vc9 dc=1.8
op
echo "code 1023" >> probes.txt
print v(vref_pin) v(tap) i(vladder) v(vs) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.n6) v(xlad.n7) v(xlad.n8) v(xlad.r1_m) v(xlad.r2_m) v(xlad.r3_m) v(xlad.r4_m) v(xlad.r5_m) v(xlad.r6_m) v(xlad.r7_m) v(xlad.r8_m) v(xlad.r9_m) v(xlad.s0) v(xlad.s1) v(xlad.s2) v(xlad.s3) v(xlad.s4) v(xlad.s5) v(xlad.s6) v(xlad.s7) v(xlad.s8) v(xlad.s9) v(xlad.st) >> probes.txt
* code 341
alter vc0 dc=1.8
alter vc1 dc=0
alter vc2 dc=1.8
alter vc3 dc=0
alter vc4 dc=1.8
alter vc5 dc=0
alter vc6 dc=1.8
alter vc7 dc=0
alter vc8 dc=1.8
alter vc9 dc=0
op
echo "code 341" >> probes.txt
print v(vref_pin) v(tap) i(vladder) v(vs) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.n6) v(xlad.n7) v(xlad.n8) v(xlad.r1_m) v(xlad.r2_m) v(xlad.r3_m) v(xlad.r4_m) v(xlad.r5_m) v(xlad.r6_m) v(xlad.r7_m) v(xlad.r8_m) v(xlad.r9_m) v(xlad.s0) v(xlad.s1) v(xlad.s2) v(xlad.s3) v(xlad.s4) v(xlad.s5) v(xlad.s6) v(xlad.s7) v(xlad.s8) v(xlad.s9) v(xlad.st) >> probes.txt
* code 682
alter vc0 dc=0
alter vc1 dc=1.8
alter vc2 dc=0
alter vc3 dc=1.8
alter vc4 dc=0
alter vc5 dc=1.8
alter vc6 dc=0
alter vc7 dc=1.8
alter vc8 dc=0
alter vc9 dc=1.8
op
echo "code 682" >> probes.txt
print v(vref_pin) v(tap) i(vladder) v(vs) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.n6) v(xlad.n7) v(xlad.n8) v(xlad.r1_m) v(xlad.r2_m) v(xlad.r3_m) v(xlad.r4_m) v(xlad.r5_m) v(xlad.r6_m) v(xlad.r7_m) v(xlad.r8_m) v(xlad.r9_m) v(xlad.s0) v(xlad.s1) v(xlad.s2) v(xlad.s3) v(xlad.s4) v(xlad.s5) v(xlad.s6) v(xlad.s7) v(xlad.s8) v(xlad.s9) v(xlad.st) >> probes.txt
* code 511
alter vc0 dc=1.8
alter vc1 dc=1.8
alter vc2 dc=1.8
alter vc3 dc=1.8
alter vc4 dc=1.8
alter vc5 dc=1.8
alter vc6 dc=1.8
alter vc7 dc=1.8
alter vc8 dc=1.8
alter vc9 dc=0
op
echo "code 511" >> probes.txt
print v(vref_pin) v(tap) i(vladder) v(vs) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.n6) v(xlad.n7) v(xlad.n8) v(xlad.r1_m) v(xlad.r2_m) v(xlad.r3_m) v(xlad.r4_m) v(xlad.r5_m) v(xlad.r6_m) v(xlad.r7_m) v(xlad.r8_m) v(xlad.r9_m) v(xlad.s0) v(xlad.s1) v(xlad.s2) v(xlad.s3) v(xlad.s4) v(xlad.s5) v(xlad.s6) v(xlad.s7) v(xlad.s8) v(xlad.s9) v(xlad.st) >> probes.txt
* code 512
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=0
alter vc6 dc=0
alter vc7 dc=0
alter vc8 dc=0
alter vc9 dc=1.8
op
echo "code 512" >> probes.txt
print v(vref_pin) v(tap) i(vladder) v(vs) v(xlad.n0) v(xlad.n1) v(xlad.n2) v(xlad.n3) v(xlad.n4) v(xlad.n5) v(xlad.n6) v(xlad.n7) v(xlad.n8) v(xlad.r1_m) v(xlad.r2_m) v(xlad.r3_m) v(xlad.r4_m) v(xlad.r5_m) v(xlad.r6_m) v(xlad.r7_m) v(xlad.r8_m) v(xlad.r9_m) v(xlad.s0) v(xlad.s1) v(xlad.s2) v(xlad.s3) v(xlad.s4) v(xlad.s5) v(xlad.s6) v(xlad.s7) v(xlad.s8) v(xlad.s9) v(xlad.st) >> probes.txt
.endc
.end
