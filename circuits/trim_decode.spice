.subckt trim_decode CLK CLK_I CLKB_I T4 T3 T2 T1 T0 SPLITP SPLITN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN AVDD AVSS
* PULSE GENERATOR
* PULSE is charged from CLK_I, not from AVDD: between CLK's fall and CLK_I's fall the PMOS passes
* CLK_I's high level, so the pulse gets the strong CLK_I driver and its charge is drawn through
* clock_gen. At CLK's rise CLK_I is still low, so no pulse can form there.
XMPG PULSE CLK CLK_I AVDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 2.8/0.15: seven latches; 1.68 no longer wrote a 1 at fs, cold
XMNG1 PULSE CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: minimum, holds PULSE low while CLK is high
XMNG2 PULSE CLKB_I TAIL AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: minimum, the only load on CLKB_I
XMNG3 TAIL AVDD AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/1: slow tail of the pulse, for write margin

* LATCHES
* Each bit is a cross-coupled pair written only by NMOS pull-downs: the pin pulls Q low through
* XMNW (T = 0), and the stack of XMNS and XMNC pulls QB low (T = 1). The write devices are lvt,
* because PULSE rises to about 1.5 V only.
XMNW4 T4 PULSE Q4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: minimum, it loads PULSE
XMNS4 QB4 T4 STACK4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: the stack beats XMPB4
XMNC4 STACK4 PULSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: the stack beats XMPB4
XMNA4 Q4 QB4 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: minimum
XMPA4 Q4 QB4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: weak, XMNW4 overrides it through the pin's 1 kohm
XMNB4 QB4 Q4 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: minimum
XMPB4 QB4 Q4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: the stack wins down to 1.55 V at fs; 0.64 lost 1s at fs, 0.42/0.3 lost 0s

XMNW3 T3 PULSE Q3 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNW4
XMNS3 QB3 T3 STACK3 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNS4
XMNC3 STACK3 PULSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNC4
XMNA3 Q3 QB3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNA4
XMPA3 Q3 QB3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: as XMPA4
XMNB3 QB3 Q3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNB4
XMPB3 QB3 Q3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMPB4

XMNW2 T2 PULSE Q2 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNW4
XMNS2 QB2 T2 STACK2 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNS4
XMNC2 STACK2 PULSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNC4
XMNA2 Q2 QB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNA4
XMPA2 Q2 QB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: as XMPA4
XMNB2 QB2 Q2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNB4
XMPB2 QB2 Q2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMPB4

XMNW1 T1 PULSE Q1 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNW4
XMNS1 QB1 T1 STACK1 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNS4
XMNC1 STACK1 PULSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNC4
XMNA1 Q1 QB1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNA4
XMPA1 Q1 QB1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: as XMPA4
XMNB1 QB1 Q1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNB4
XMPB1 QB1 Q1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMPB4

XMNW0 T0 PULSE Q0 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNW4
XMNS0 QB0 T0 STACK0 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNS4
XMNC0 STACK0 PULSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNC4
XMNA0 Q0 QB0 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNA4
XMPA0 Q0 QB0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: as XMPA4
XMNB0 QB0 Q0 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNB4
XMPB0 QB0 Q0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMPB4

* split bits: 5 from SPLITP, 6 from SPLITN
XMNW5 SPLITP PULSE Q5 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNW4
XMNS5 QB5 SPLITP STACK5 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNS4
XMNC5 STACK5 PULSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNC4
XMNA5 Q5 QB5 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNA4
XMPA5 Q5 QB5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: as XMPA4
XMNB5 QB5 Q5 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNB4
XMPB5 QB5 Q5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMPB4

XMNW6 SPLITN PULSE Q6 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNW4
XMNS6 QB6 SPLITN STACK6 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNS4
XMNC6 STACK6 PULSE AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/0.15: as XMNC4
XMNA6 Q6 QB6 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNA4
XMPA6 Q6 QB6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: as XMPA4
XMNB6 QB6 Q6 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMNB4
XMPB6 QB6 Q6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.15: as XMPB4

* SIGN LINES
XMNSN S QB4 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0/0.15: S drives twelve decode gates and SB
XMPSN S QB4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.0/0.15: twice the NMOS, for equal edges
XMNSB SB S AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0/0.15: SB drives twelve decode gates
XMPSB SB S AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.0/0.15: twice the NMOS, for equal edges

* DECODE
* BN = T AND NOT S, BP = T AND S; the two lines of a bit share their pull-up. Every low line is
* held through exactly one path of one strength (one 0.70 device, or two 1.26 devices in series),
* whatever the code. The trim units' channel current bounces the low lines during integration, so
* a pull-down that changes with the sign (as in a NOR gate) shifts the threshold.
XMPD3 UP3 QB3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68/0.15: two in series raise 8 units and wire
XMPN3 BN3 S UP3 AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68/0.15: as XMPD3
XMPP3 BP3 SB UP3 AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68/0.15: as XMPD3
XMNN3 BN3 S AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: BN low for a negative sign
XMNP3 BP3 SB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: BP low for a positive sign
XMNNL3 BN3 SB LOW3 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: with XMNL3, as strong as XMNN3 (equal bounce of the lines)
XMNPL3 BP3 S LOW3 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNNL3
XMNL3 LOW3 QB3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: T = 0, shared by the two lines

XMPD2 UP2 QB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: two in series raise 4 units and wire
XMPN2 BN2 S UP2 AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMPD2
XMPP2 BP2 SB UP2 AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMPD2
XMNN2 BN2 S AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNN3
XMNP2 BP2 SB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNP3
XMNNL2 BN2 SB LOW2 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNNL3
XMNPL2 BP2 S LOW2 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNPL3
XMNL2 LOW2 QB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNL3

XMPD1 UP1 QB1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: two in series raise 2 units, the wire and the stack below
XMPN1 BN1 S UP1 AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMPD1
XMPP1 BP1 SB UP1 AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMPD1
XMNN1 BN1 S AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNN3
XMNP1 BP1 SB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNP3
XMNNL1 BN1 SB LOW1 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNNL3
XMNPL1 BP1 S LOW1 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNPL3
XMNL1 LOW1 QB1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNL3

XMPD0 UP0 QB0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0/0.15: two in series raise 1 unit, the wire and the stack below
XMPN0 BN0 S UP0 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0/0.15: as XMPD0
XMPP0 BP0 SB UP0 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0/0.15: as XMPD0
XMNN0 BN0 S AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNN3
XMNP0 BP0 SB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNP3
XMNNL0 BN0 SB LOW0 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNNL3
XMNPL0 BP0 S LOW0 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNPL3
XMNL0 LOW0 QB0 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.15: as XMNL3

* SPLIT LINES
* Each line follows its pin (1 = split unit off) through one inverter from QB. Its pull-down is
* one 0.70 device, as strong as every path that holds a low magnitude line.
XMPLP SP QB5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 0.63/0.15: as bit 1's two 1.26 in series, for 1.5 units and wire
XMNLP SP QB5 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNN3
XMPLN SN QB6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 0.63/0.15: as XMPLP
XMNLN SN QB6 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.70/0.15: as XMNN3

* WIRE LOADS
Cw_pulse PULSE AVSS 2f $ estimated wire load: the pulse line runs past all seven latches
Cw_s S AVSS 1f $ estimated wire load
Cw_sb SB AVSS 1f $ estimated wire load
Cw_qb3 QB3 AVSS 0.5f $ estimated wire load
Cw_qb2 QB2 AVSS 0.5f $ estimated wire load
Cw_qb1 QB1 AVSS 0.5f $ estimated wire load
Cw_qb0 QB0 AVSS 0.5f $ estimated wire load
Cw_qb5 QB5 AVSS 0.5f $ estimated wire load
Cw_qb6 QB6 AVSS 0.5f $ estimated wire load
.ends trim_decode
