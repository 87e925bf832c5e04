* erdcell timer
.subckt erdcell_timer CLK READ WRITE WL_EN WR_EN PCH_N SAEN HOLD VDD VSS
* clock buffer
XC1N CK1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XC1P CK1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XC2N CLKB CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XC2P CLKB CK1 VDD VDD sg13_lv_pmos w=3u l=0.2u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ off while CLK is parked low, L 0.2 halves the leakage at equal drive

* wordline enable, after the precharge is off
XE1N E1 CLKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XE1P E1 CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XE2N WL_EN E1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XE2P WL_EN E1 VDD VDD sg13_lv_pmos w=1.8u l=0.2u ad=0.522p as=0.522p pd=3.78u ps=3.78u

* replica of the decoder delay, WLD falls once every wordline is low
* Only the falling edges are timed, so the PMOS that are off while idle are long.
XD1N D1 WL_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XD1P D1 WL_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XD2N D2 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XD2P D2 D1 VDD VDD sg13_lv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XD3N D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XD3P D3 D2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XD4N D4 D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XD4P D4 D3 VDD VDD sg13_lv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XD5N D5 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XD5P D5 D4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XD6N WLD D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XD6P WLD D5 VDD VDD sg13_lv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* active window, from WL_EN rising to WLD falling
XA1N ACTN WL_EN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XA2N ACTN WLD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XA1P ACTN WL_EN AP VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XA2P AP WLD VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.218p as=0.435p pd=1.79u ps=3.58u
XA3N ACT ACTN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XA3P ACT ACTN VDD VDD sg13_lv_pmos w=0.8u l=0.2u ad=0.232p as=0.232p pd=2.18u ps=2.18u

* write enable for 16 drivers
XW1N WRN WRITE WN1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XW2N WN1 ACT VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u
XW1P WRN WRITE VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XW2P WRN ACT VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XW3N WR_EN WRN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XW3P WR_EN WRN VDD VDD sg13_lv_pmos w=5u l=0.3u ad=1.45p as=1.45p pd=10.58u ps=10.58u $ long L, it is off while idle

* precharge off from CLK rising until WLD falls
XP1N PCHX CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XP2N PCHX WLD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XP1P PCHX CLKB PP VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.218p pd=3.58u ps=1.79u
XP2P PP WLD VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.218p as=0.435p pd=1.79u ps=3.58u
XP3N PCH_N PCHX VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XP3P PCH_N PCHX VDD VDD sg13_lv_pmos w=5u l=0.3u ad=1.45p as=1.45p pd=10.58u ps=10.58u

* sense delay, set at the slowest crossing
* Stages that idle high pull down through two short NMOS in series, because a long NMOS
* leaks more in this kit.
XS1N S1 CLKB S1M VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.058p pd=1.38u ps=0.69u
XS1M S1M CLKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.058p as=0.116p pd=0.69u ps=1.38u
XS1P S1 CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.4u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XS2N S2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS2P S2 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XS3N S3 S2 S3M VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.058p pd=1.38u ps=0.69u
XS3M S3M S2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.058p as=0.116p pd=0.69u ps=1.38u
XS3P S3 S2 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XS4N SAED S3 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XS4P SAED S3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* sense enable, falls with CLK so a late READ can't fire it
XF1N SAEG CLKB F1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.218p pd=3.58u ps=1.79u
XF2N F1 SAED F2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.218p as=0.218p pd=1.79u ps=1.79u
XF3N F2 READ VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.218p as=0.435p pd=1.79u ps=3.58u
XF1P SAEG CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XF2P SAEG SAED VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XF3P SAEG READ VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* global enable, active low, to one inverter in each column
* SAEN's rise lets SAE fall about 1.2 ns after CLK at ss, 1.0 V, 125 C. A sooner
* fall only lengthens the shortest CLK high time, because HOLD's fall sets the low time.
XF4N SAEX SAEG VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XF4P SAEX SAEG VDD VDD sg13_lv_pmos w=2.3u l=0.2u ad=0.667p as=0.667p pd=5.18u ps=5.18u $ off while idle, wide enough to keep SAE's rise where it was
XF5N SAEN SAEX F5 VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=0.87p pd=12.58u ps=6.29u $ two in series, off while idle
XF5M F5 SAEX VSS VSS sg13_lv_nmos w=6u l=0.13u ad=0.87p as=1.74p pd=6.29u ps=12.58u
XF5P SAEN SAEX VDD VDD sg13_lv_pmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u $ short L, the gate load of the former 2u at L 0.2

* latch hold, released once WR_EN and SAE are low
* IDLE follows ACT itself, two stages ahead of WR_EN's fall: the latches then
* open while the wordlines still fall, which WL_EN already holds low, and a
* new D can't reach the bitlines once WR_EN is low. That brings HOLD's fall
* 90 ps sooner, and it sets the shortest CLK low time.
XH3N IDLE SAEX VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XH4N IDLE ACT VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XH3P IDLE SAEX HP VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XH4P HP ACT VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.29p as=0.58p pd=2.29u ps=4.58u
XH5N HOLD CK1 H5 VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.29p pd=4.58u ps=2.29u $ CK1 at the top, HOLD rises two gates after CLK
XH6N H5 IDLE VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.435p as=0.87p pd=3.29u ps=6.58u
XH5P HOLD CK1 VDD VDD sg13_lv_pmos w=5.5u l=0.2u ad=1.595p as=1.595p pd=11.58u ps=11.58u $ 6 latches and 16 write drivers, the hold time
XH6P HOLD IDLE VDD VDD sg13_lv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ only keeps HOLD high after CLK falls

* wires to the latches and the first column
XCSAEN SAEN VSS cparasitic c=1f
XCPCH PCH_N VSS cparasitic c=1f
XCWR WR_EN VSS cparasitic c=1f
XCHOLD HOLD VSS cparasitic c=1f
.ends erdcell_timer
