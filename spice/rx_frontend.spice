* RegionRadioFront receive chain, antenna pin to 340 MHz IF

* RFIN and RFGND are the board ends of the gate and source coils
.subckt rx_frontend RFIN RFGND LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF
+ VDD_BIAS VSS VSS_LO
+ lg=6n ls=0.3n pad=100f pad_rfg=100f rgate=8.05 lstrap=1.75p lroute=11p wire=1
Xcore RFIN RFGND LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF VDD_BIAS VSS VSS_LO
+ LNAOUT BLEED BLEED rx_frontend_core lg={lg} ls={ls} pad={pad} pad_rfg={pad_rfg} rgate={rgate}
+ lstrap={lstrap} lroute={lroute} wire={wire}
.ends rx_frontend

* the same chain with LNAOUT brought out for the LNA stability bench, and the IF
* common-mode loop's amplifier output and bleed gates as two ports, which the
* product ties together and the loop bench breaks
.subckt rx_frontend_core RFIN RFGND LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF
+ VDD_BIAS VSS VSS_LO LNAOUT BLEED_DRIVE BLEED_GATE
+ lg=6n ls=0.3n pad=100f pad_rfg=100f rgate=8.05 lstrap=1.75p lroute=11p wire=1

* off-core coils, Q = 8
Xlg RFIN RFG coil_q8 l={lg}
Xls SRC RFGND coil_q8 l={ls}

* signal pads
Cpad_rfg RFG VSS {pad_rfg}
Cpad_src SRC VSS {pad}

* the LO pad sits in the LO buffer's substrate ring, so its 2.11 GHz current
* returns through VSS_LO and not through the main ground
Cpad_loin LOIN VSS_LO {pad}
Cpad_ifp IFP VSS {pad}
Cpad_ifn IFN VSS {pad}

* what a capacitance extraction cannot show, as printed by layout/lna.tcl from
* its geometry: M1's gate resistance, contacted at both ends, and its SRC strap
Rgate RFG RFG_GATE {rgate}
Lstrap SRC_M1 SRC_EDGE {lstrap}

* SRC route from the cell edge to the pad, not drawn: 30 um of the strap's
* 19.5 um width by the same bar formula
Lroute SRC_EDGE SRC {lroute}

* blocks
Xlna RFG_GATE SRC_M1 LNAOUT GAIN_HI IREF_LNA VDD_LNA VSS lna
Xmix LNAOUT LOP LON IFMP IFMN IREF_MIX BLEED_GATE VDD_MIX VSS mixer

* the loop's PMOS mirror sits on the bleeds' supply, so that Vsg matches
Xcm IFMP IFMN VCM IREF_CM BLEED_DRIVE VDD_MIX VSS cm_loop
Xlo LOIN LOP LON IREF_LO VDD_LO VSS_LO lo_buffer
Xif IFMP IFMN IFP IFN IREF_IF VDD_IF VSS if_buffer
Xbias BIAS_HI IREF_LNA IREF_MIX IREF_LO IREF_IF IREF_CM VCM VDD_BIAS VSS bias_gm

* estimated loads of the routes between cells and to the pads; the wiring inside
* the drawn LNA and mixer comes from their extraction
Cwire_rfg RFG_GATE VSS {20f*wire}
Cwire_lnaout LNAOUT VSS {15f*wire}
Cwire_lop LOP VSS {15f*wire}
Cwire_lon LON VSS {15f*wire}
Cwire_ifmp IFMP VSS {10f*wire}
Cwire_ifmn IFMN VSS {10f*wire}
Cwire_bleed BLEED_GATE VSS {10f*wire}
Cwire_vcm VCM VSS {10f*wire}

* substrate between the LO buffer's taps and the main ground, an estimate
Rsubstrate VSS_LO VSS 50

.ends rx_frontend_core
