* erdcell sense amplifier
.subckt erdcell_sense RBL VREF PCH_N SAE Q VDD VSS
* reference sample, the twin of the RBL precharge so both see the same feedthrough
XREFSW REF PCH_N VREF VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XREFC REF VSS cap_cmim w=2.6u l=2.6u $ stands in for the 16 read-port drains and the wire on RBL

* input pair, sized for about 6 mV sigma
XIN1 X1 RBL TAIL VSS sg13_lv_nmos w=2u l=0.45u ad=0.58p as=0.29p pd=4.58u ps=2.29u
XIN2 X2 REF TAIL VSS sg13_lv_nmos w=2u l=0.45u ad=0.58p as=0.29p pd=4.58u ps=2.29u
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.29p as=0.58p pd=2.29u ps=4.58u

* regenerative latch, OUT1 falls when RBL is above REF
XN1 OUT1 OUT2 X1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XN2 OUT2 OUT1 X2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XP1 OUT1 OUT2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XP2 OUT2 OUT1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* reset to VDD while SAE is low
XR1 OUT1 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XR2 OUT2 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XR3 X1 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XR4 X2 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* SR latch holds the result while the amplifier resets
XSP1 LQ OUT1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ weak PMOS, the common-mode dip of OUT1 and OUT2 must not set it
XSP2 LQ LQB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSN1 LQ OUT1 SN1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.116p pd=2.18u ps=1.09u
XSN2 SN1 LQB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.116p as=0.232p pd=1.09u ps=2.18u
XRP1 LQB OUT2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XRP2 LQB LQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XRN1 LQB OUT2 RN1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.116p pd=2.18u ps=1.09u
XRN2 RN1 LQ VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.116p as=0.232p pd=1.09u ps=2.18u

* output buffer for 10 fF
XQN Q LQB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XQP Q LQB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
.ends erdcell_sense
