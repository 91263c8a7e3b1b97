.subckt cp vdd vss up upb dn dnb ib code0 code1 code2 code3 code4 code5 cal boost out

* bias input
* The diode has the Vsg of the preset's own ib diode (w=2 l=2 m=5), so ib_cp and ib_buf
* leave the bias block at the same drain voltage, though its stacked outputs move only
* about 0.25% for each 0.1 V.
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=8 m=5 mult=5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 560 um2 each with XMref: 0.54% sigma between the two (40 seeds, tt)
XMref vref ib vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=8 m=5 mult=5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ ib copied one to one, sets every code's current
XMfeed vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1 uA, one unit of XMib

* local bias for the amplifiers, as the old ib diode
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, 1 uA a unit
XMpbs pb vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=5 mult=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ five of Mbn
XMtail1 tail1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA

* cascode gates
XMbn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow: down source vds near 0.3 V
XMbps vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA, as Mbn
XMbp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ up source vsd near 0.2 V

* replica reference, vref = ib x (Ra || Rb) + vbe x Ra / (Ra + Rb)
* ib x res_high_po alone rises about 3000 ppm/K (bias block, -40 to 125 C), and Kvco
* falls about 2600 ppm/K. The pnp's share, one part in eleven, takes the difference.
XRa0 vref ra1 vss sky130_fd_pr__res_high_po w=0.69 l=20.12 $ Ra: 15 units, the replica's own
XRa1 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa2 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa3 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa4 ra4 ra5 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa5 ra5 ra6 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa6 ra6 ra7 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa7 ra7 ra8 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa8 ra8 ra9 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa9 ra9 ra10 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa10 ra10 ra11 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa11 ra11 ra12 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa12 ra12 ra13 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa13 ra13 ra14 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRa14 ra14 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRb0 vref rb1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ Rb: 29 narrow units, about 1.55 Mohm in a quarter of the area of wide ones
XRb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb3 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb4 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb5 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb6 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb7 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb8 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb9 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb10 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb11 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb12 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb13 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb14 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb15 rb15 rb16 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb16 rb16 rb17 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb17 rb17 rb18 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb18 rb18 rb19 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb19 rb19 rb20 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb20 rb20 rb21 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb21 rb21 rb22 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb22 rb22 rb23 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb23 rb23 rb24 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb24 rb24 rb25 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb25 rb25 rb26 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb26 rb26 rb27 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb27 rb27 rb28 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb28 rb28 ve vss sky130_fd_pr__res_high_po w=0.35 l=50
XMvbe ve pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XQvbe vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 0.74 V at 27 C, falling 1.6 mV/K; within 3 mV over process

* replica of the filter resistor, 15 units in series, 5 uA at vref
XRrep0 rtop rr1 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep1 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep2 rr2 rr3 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep3 rr3 rr4 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep4 rr4 rr5 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep5 rr5 rr6 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep6 rr6 rr7 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep7 rr7 rr8 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep8 rr8 rr9 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep9 rr9 rr10 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep10 rr10 rr11 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep11 rr11 rr12 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep12 rr12 rr13 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep13 rr13 rr14 vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XRrep14 rr14 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XMrep prep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 up units
XMreps prepc vss prep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the leg switch
XMrepc rtop vcp prepc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Muc scaled to 10 of 16 units

* replica amplifier
XMa1p a1d rtop tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1m vbp vref tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1d a1d a1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa1o vbp a1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* down reference, 8 uA
* Sixteen units each way, for less up to down imbalance. The follower sinks that
* imbalance between pulses.
XMnrp nrp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 up units
XMnrps nrpc vss nrp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnrpc vbn vcp nrpc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as Muc, at code 16
XMnrc vbn vcn nrs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as Mdc, at code 16
XMnrs nrd vdd nrs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the leg switch
XMnr nrd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 down units

* code inverters
XMcodeb0_n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcodeb0_p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcodeb1_n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcodeb1_p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcodeb2_n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcodeb2_p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcodeb3_n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcodeb3_p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcodeb4_n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcodeb4_p codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcodeb5_n codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcodeb5_p codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Legs repeat one unit with m. A wider w or nf moves the kit model to another
* bin and shifts the current per unit by up to 30%. Leg switches use l = 0.5,
* because at 0.15 the 62 idle units leak 70 nA into code 1 at 125 C.
* Each leg's switch ends on the side's summing node (usum, dsum).
* leg 0, 1 unit
XMu0 pu0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMus0 usum codeb0 pu0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds0 dsum code0 nd0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd0 nd0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg 1, 2 units
XMu1 pu1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMus1 usum codeb1 pu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds1 dsum code1 nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1 nd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg 2, 4 units
XMu2 pu2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMus2 usum codeb2 pu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds2 dsum code2 nd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 nd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg 3, 8 units
XMu3 pu3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMus3 usum codeb3 pu3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds3 dsum code3 nd3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3 nd3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg 4, 16 units
XMu4 pu4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMus4 usum codeb4 pu4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds4 dsum code4 nd4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4 nd4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg 5, 32 units
XMu5 pu5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMus5 usum codeb5 pu5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds5 dsum code5 nd5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd5 nd5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost gates: code bit and boost
XMbst0_n1 boostb0 code0 boostb0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst0_n2 boostb0_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst0_p1 boostb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst0_p2 boostb0 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbsi0_n boost0 boostb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbsi0_p boost0 boostb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst1_n1 boostb1 code1 boostb1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst1_n2 boostb1_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst1_p1 boostb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst1_p2 boostb1 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbsi1_n boost1 boostb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbsi1_p boost1 boostb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst2_n1 boostb2 code2 boostb2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst2_n2 boostb2_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst2_p1 boostb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst2_p2 boostb2 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbsi2_n boost2 boostb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbsi2_p boost2 boostb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst3_n1 boostb3 code3 boostb3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst3_n2 boostb3_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst3_p1 boostb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst3_p2 boostb3 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbsi3_n boost3 boostb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbsi3_p boost3 boostb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst4_n1 boostb4 code4 boostb4_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst4_n2 boostb4_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst4_p1 boostb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst4_p2 boostb4 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbsi4_n boost4 boostb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbsi4_p boost4 boostb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst5_n1 boostb5 code5 boostb5_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst5_n2 boostb5_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst5_p1 boostb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbst5_p2 boostb5 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbsi5_n boost5 boostb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbsi5_p boost5 boostb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Boost legs repeat each code leg three times more, so boost gives four times the
* current on both sides from the same unit devices and biases. They end on their own
* summing nodes (busum, bdsum), with a cascode and steering switches of their own.
* boost leg 0, 3 units
XMbu0 pbu0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbus0 busum boostb0 pbu0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbds0 bdsum boost0 nbd0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd0 nbd0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost leg 1, 6 units
XMbu1 pbu1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbus1 busum boostb1 pbu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbds1 bdsum boost1 nbd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd1 nbd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost leg 2, 12 units
XMbu2 pbu2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbus2 busum boostb2 pbu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbds2 bdsum boost2 nbd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd2 nbd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost leg 3, 24 units
XMbu3 pbu3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbus3 busum boostb3 pbu3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbds3 bdsum boost3 nbd3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd3 nbd3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost leg 4, 48 units
XMbu4 pbu4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbus4 busum boostb4 pbu4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbds4 bdsum boost4 nbd4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd4 nbd4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost leg 5, 96 units
XMbu5 pbu5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=96 mult=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbus5 busum boostb5 pbu5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=96 mult=96 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbds5 bdsum boost5 nbd5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=96 mult=96 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd5 nbd5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=96 mult=96 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shared cascodes
* One cascode a side after the legs' summing node keeps nup and ndn near 10 fF
* each with their switches. With a cascode in every leg they carried about 60 fF,
* and that charge moved between dummy and out every cycle.
XMuc nup vcp usum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two fingers share the drain; 8 um keeps the up source saturated at code 63
XMdc ndn vcn dsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ lvt, two fingers: dsum 0.17 V at code 63, slow and cold

* steering gates, out side held off while cal is high
* The NAND and NOR pairs are cross-coupled so the switch being turned on leads
* the one being turned off. Both gates conduct through every edge, so nup and ndn
* never float, which would otherwise cost 0.7 fC a cycle. The NAND and NOR gates
* are 1.5 times their first widths, for less timing mismatch between up and down.
* At twice the width the mean static phase error moved by about -30 ps.
XMcalb_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcalb_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMua_n1 ua up ua_x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMua_n2 ua_x calb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMua_p1 ua up vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMua_p2 ua calb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMub_p1 ub_x upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMub_p2 ub cal ub_x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMub_n1 ub upb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMub_n2 ub cal vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMnuo_n1 nuo ua nuo_x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnuo_n2 nuo_x nud vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnuo_p1 nuo ua vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnuo_p2 nuo nud vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnud_n1 nud ub nud_x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnud_n2 nud_x nuo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnud_p1 nud ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnud_p2 nud nuo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMpuo_p1 puo_x ub vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpuo_p2 puo pud puo_x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpuo_n1 puo ub vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMpuo_n2 puo pud vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMpud_p1 pud_x ua vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpud_p2 pud puo pud_x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpud_n1 pud ua vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMpud_n2 pud puo vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMda_n1 da dn da_x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMda_n2 da_x calb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMda_p1 da dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMda_p2 da calb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMdb_p1 db_x dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMdb_p2 db cal db_x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMdb_n1 db dnb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMdb_n2 db cal vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMndo_n1 ndo da ndo_x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMndo_n2 ndo_x ndd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMndo_p1 ndo da vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMndo_p2 ndo ndd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMndd_n1 ndd db ndd_x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMndd_n2 ndd_x ndo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMndd_p1 ndd db vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMndd_p2 ndd ndo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMpdo_p1 pdo_x db vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpdo_p2 pdo pdd pdo_x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpdo_n1 pdo db vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMpdo_n2 pdo pdd vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMpdd_p1 pdd_x da vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpdd_p2 pdd pdo pdd_x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMpdd_n1 pdd da vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMpdd_n2 pdd pdo vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* steering gates, lvt so they conduct over the whole window at 1.71 V
XMuon nup nuo out vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1.4 um: nup and ndn under 10 fF, against the drop at code 63
XMuop nup puo out vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMudn nup nud dummy vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMudp nup pud dummy vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMdon out ndo ndn vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMdop out pdo ndn vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMddn dummy ndd ndn vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMddp dummy pdd ndn vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
* dummy switches on out
XMuxn out nud out vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ half size, cancels Muon
XMuxp out pud out vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ half size, cancels Muop
XMdxn out ndd out vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ half size, cancels Mdon
XMdxp out pdd out vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ half size, cancels Mdop

* follower: holds dummy at out
* Folded cascode for gain. Each mV between dummy and out moves about 0.02 fC a
* cycle through nup and ndn. Between pulses the output also sinks the up to down
* imbalance, so its offset carries that current over the pair's gm.
XMftail ftail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 uA: gm against the up to down imbalance
XMfinp fnm out ftail ftail sky130_fd_pr__pfet_01v8_lvt w=18 l=1 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ over twice the width at twice the current: the tail keeps its headroom slow and cold
XMfinm fnp dummy ftail ftail sky130_fd_pr__pfet_01v8_lvt w=18 l=1 m=2 mult=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMfsinkp fnp vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA, 2 uA folded
XMfsinkm fnm vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcasp dummy vcn fnp vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcasm fmir vcn fnm vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfldp fldp fmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA load, up unit size
XMfldm fldm fmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMflcp dummy vcp fldp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMflcm fmir vcp fldm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbff vbf pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XMbf vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, compensates the follower

* boost path
* Placed last, so that the devices above keep their mismatch draws.
* At boost code 32, hot, the whole boosted current through Muc and the 1.4 um
* switches dropped 0.38 V at vctrl 0.95 V, taking Muc and the up sources out of
* saturation. Each boost path carries three quarters of it through three copies of
* the code path's cascode and switches, so it drops what the code path does.
XMbuc bnup vcp busum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 m=3 mult=3 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ three of Muc
XMbdc bndn vcn bdsum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 m=3 mult=3 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ three of Mdc

* boost steering gates
* The boost switches follow the code path's gates only while boost is high. Otherwise
* bnup and bndn sit on dummy and nothing on out moves, so the locked pump sees only a
* minimum gate input on each of its eight steering nets.
XMboostb_n boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMboostb_p boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbnuo_g_n1 bnuo_b nuo bnuo_g_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnuo_g_n2 bnuo_g_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnuo_g_p1 bnuo_b nuo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnuo_g_p2 bnuo_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnuo_i_n bnuo bnuo_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbnuo_i_p bnuo bnuo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbpuo_g_p1 bpuo_g_x boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpuo_g_p2 bpuo_b puo bpuo_g_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpuo_g_n1 bpuo_b puo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpuo_g_n2 bpuo_b boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpuo_i_n bpuo bpuo_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbpuo_i_p bpuo bpuo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbnud_g_p1 bnud_g_x boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnud_g_p2 bnud_b nud bnud_g_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnud_g_n1 bnud_b nud vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnud_g_n2 bnud_b boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnud_i_n bnud bnud_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbnud_i_p bnud bnud_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbpud_g_n1 bpud_b pud bpud_g_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpud_g_n2 bpud_g_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpud_g_p1 bpud_b pud vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpud_g_p2 bpud_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpud_i_n bpud bpud_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbpud_i_p bpud bpud_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbndo_g_n1 bndo_b ndo bndo_g_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndo_g_n2 bndo_g_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndo_g_p1 bndo_b ndo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndo_g_p2 bndo_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndo_i_n bndo bndo_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbndo_i_p bndo bndo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbpdo_g_p1 bpdo_g_x boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdo_g_p2 bpdo_b pdo bpdo_g_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdo_g_n1 bpdo_b pdo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdo_g_n2 bpdo_b boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdo_i_n bpdo bpdo_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbpdo_i_p bpdo bpdo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbndd_g_p1 bndd_g_x boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndd_g_p2 bndd_b ndd bndd_g_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndd_g_n1 bndd_b ndd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndd_g_n2 bndd_b boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbndd_i_n bndd bndd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbndd_i_p bndd bndd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbpdd_g_n1 bpdd_b pdd bpdd_g_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdd_g_n2 bpdd_g_x boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdd_g_p1 bpdd_b pdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdd_g_p2 bpdd_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpdd_i_n bpdd bpdd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbpdd_i_p bpdd bpdd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* boost steering switches, three of the code path's each
XMbuon bnup bnuo out vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbuop bnup bpuo out vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbudn bnup bnud dummy vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbudp bnup bpud dummy vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbdon out bndo bndn vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbdop out bpdo bndn vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbddn dummy bndd bndn vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbddp dummy bpdd bndn vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 m=3 mult=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbuxn out bnud out vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 m=3 mult=3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ half size, cancels Mbuon
XMbuxp out bpud out vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 m=3 mult=3 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbdxn out bndd out vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 m=3 mult=3 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbdxp out bpdd out vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 m=3 mult=3 ad=0.203 as=0.203 pd=1.98 ps=1.98

* wire loads
Ccw_out out vss 5f
Ccw_dummy dummy vss 3f
Ccw_nup nup vss 3f
Ccw_ndn ndn vss 3f
Ccw_usum usum vss 3f
Ccw_dsum dsum vss 3f
Ccw_vbp vbp vss 5f
Ccw_vbn vbn vss 4f
Ccw_vcp vcp vss 3f
Ccw_vcn vcn vss 3f
Ccw_nuo nuo vss 2f
Ccw_nud nud vss 2f
Ccw_ndo ndo vss 2f
Ccw_ndd ndd vss 2f
Ccw_puo puo vss 2f
Ccw_pud pud vss 2f
Ccw_pdo pdo vss 2f
Ccw_pdd pdd vss 2f
Ccw_fmir fmir vss 2f
Ccw_rtop rtop vss 2f
Ccw_vref vref vss 3f
Ccw_ve ve vss 2f
Ccw_pb pb vss 3f
Ccw_busum busum vss 3f
Ccw_bdsum bdsum vss 3f
Ccw_bnup bnup vss 3f
Ccw_bndn bndn vss 3f
Ccw_boostb boostb vss 2f
Ccw_bnuo bnuo vss 2f
Ccw_bpuo bpuo vss 2f
Ccw_bnud bnud vss 2f
Ccw_bpud bpud vss 2f
Ccw_bndo bndo vss 2f
Ccw_bpdo bpdo vss 2f
Ccw_bndd bndd vss 2f
Ccw_bpdd bpdd vss 2f
.ends
