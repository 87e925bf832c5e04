* erdcell sense amplifier
.subckt erdcell_sense RBL VREF PCH_N SAE Q VDD VSS
* reference sample, the twin of the RBL precharge so both see the same feedthrough
XREFSW REF PCH_N VREF VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XREFD REF VSS REF VSS sg13_lv_nmos w=2.52u l=0.13u ad=0.7308p as=0.7308p pd=5.62u ps=5.62u $ source and drain on REF, no channel to VSS, so VREF supplies no leakage. Wider than the read ports' 2.4 um to match their 16 separate drains, whose STI edge adds 0.18 fF (10 mV of offset)

* input pair, 10.5 to 14.5 mV offset sigma over the mismatch samples with the latch
XIN1 X1 RBL TAIL VSS sg13_lv_nmos w=2u l=0.45u ad=0.58p as=0.29p pd=4.58u ps=2.29u
XIN2 X2 REF TAIL VSS sg13_lv_nmos w=2u l=0.45u ad=0.58p as=0.29p pd=4.58u ps=2.29u

* stacked tail
* Two devices in series cut the idle leakage through the pair. A 1 um stack
* lowered the offset a little more but left the drawn column's read too slow.
XTAIL1 TAIL SAE T1 VSS sg13_lv_nmos w=2u l=0.13u ad=0.29p as=0.29p pd=2.29u ps=2.29u
XTAIL2 T1 SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.29p as=0.58p pd=2.29u ps=4.58u

* regenerative latch, OUT1 falls when RBL is above REF
XN1 OUT1 OUT2 X1 VSS sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long, their mismatch otherwise sets the offset
XN2 OUT2 OUT1 X2 VSS sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XP1 OUT1 OUT2 VDD VDD sg13_lv_pmos w=1.5u l=0.3u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XP2 OUT2 OUT1 VDD VDD sg13_lv_pmos w=1.5u l=0.3u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* reset to VDD while SAE is low
XR1 OUT1 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XR2 OUT2 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XR3 X1 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XR4 X2 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output inverters, the same load on OUT1 and OUT2 whatever Q holds
XSIN SET OUT1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XSIP SET OUT1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ weaker than the NMOS, low trip point, so the common-mode dip sets nothing
XRIN RESET OUT2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XRIP RESET OUT2 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* SR latch holds the result while the amplifier resets
XLN1 LQB SET VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ NOR2 latch, small: it only holds what the output inverters set
XLN2 LQB LQ VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XLP1 LP1 SET VDD VDD sg13_lv_pmos w=1.6u l=0.2u ad=0.232p as=0.232p pd=1.89u ps=1.89u $ wide series pair, LQB's rise sets the fall of Q; L=0.2 leaks a quarter of minimum L at 125 C
XLP2 LQB LQ LP1 VDD sg13_lv_pmos w=1.6u l=0.2u ad=0.464p as=0.232p pd=3.78u ps=1.89u $ SET's device at VDD keeps its channel whatever Q holds, so OUT1's load does not follow the previous read (3 mV)
XMN1 LQ RESET VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ mirror of the LQB side
XMN2 LQ LQB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMP1 MP1 RESET VDD VDD sg13_lv_pmos w=1.6u l=0.2u ad=0.232p as=0.232p pd=1.89u ps=1.89u $ shares its VDD column with XLP1
XMP2 LQ LQB MP1 VDD sg13_lv_pmos w=1.6u l=0.2u ad=0.464p as=0.232p pd=3.78u ps=1.89u

* output buffer for 10 fF
XQN Q LQB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ the sharp SAE left time, so both leak less
XQP Q LQB VDD VDD sg13_lv_pmos w=1.2u l=0.3u ad=0.348p as=0.348p pd=2.98u ps=2.98u
.ends erdcell_sense
