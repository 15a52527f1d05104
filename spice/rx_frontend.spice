* RegionRadioFront receive chain, antenna pin to 340 MHz IF

.subckt rx_frontend RFIN LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF VDD_BIAS
+ VSS VSS_LO
+ lg=9n ls=0.2n wire=1
Xcore RFIN LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF VDD_BIAS VSS VSS_LO
+ LNAOUT rx_frontend_core lg={lg} ls={ls} wire={wire}
.ends rx_frontend

* the same chain with LNAOUT brought out for the LNA stability bench
.subckt rx_frontend_core RFIN LOIN IFP IFN GAIN_HI BIAS_HI VDD_LNA VDD_MIX VDD_LO VDD_IF
+ VDD_BIAS VSS VSS_LO LNAOUT
+ lg=9n ls=0.2n wire=1

* off-core coils, Q = 8
Xlg RFIN RFG coil_q8 l={lg}
Xls SRC VSS coil_q8 l={ls}

* blocks
Xlna RFG SRC LNAOUT GAIN_HI IREF_LNA VDD_LNA VSS lna
Xmix LNAOUT LOP LON IFMP IFMN IREF_MIX VDD_MIX VSS mixer
Xlo LOIN LOP LON IREF_LO VDD_LO VSS_LO lo_buffer
Xif IFMP IFMN IFP IFN IREF_IF VDD_IF VSS if_buffer
Xbias BIAS_HI IREF_LNA IREF_MIX IREF_LO IREF_IF VDD_BIAS VSS bias_gm

* estimated wire loads, dropped once a block is drawn and extracted
Cwire_rfg RFG VSS {20f*wire}
Cwire_src SRC VSS {10f*wire}
Cwire_lnaout LNAOUT VSS {15f*wire}
Cwire_lop LOP VSS {15f*wire}
Cwire_lon LON VSS {15f*wire}
Cwire_ifmp IFMP VSS {10f*wire}
Cwire_ifmn IFMN VSS {10f*wire}

* substrate between the LO buffer's taps and the main ground, an estimate
Rsubstrate VSS_LO VSS 50

.ends rx_frontend_core
