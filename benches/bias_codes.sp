* Bias at every trim code

* Load iref with a 2/2 nfet diode
* The diode holds iref near 1 V, as the core's cascoded reference does.
.subckt diode_load in vss
vm in d 0
xd d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
.ends

* Run one bias per code, trim0 first
xbias0 vdd 0 0 0 0 0 iref0 ibc0 ibota0 ibcmfb0 vcm0 vdd 0 bias
xload0 iref0 0 diode_load
xbias1 vdd vdd 0 0 0 0 iref1 ibc1 ibota1 ibcmfb1 vcm1 vdd 0 bias
xload1 iref1 0 diode_load
xbias2 vdd 0 vdd 0 0 0 iref2 ibc2 ibota2 ibcmfb2 vcm2 vdd 0 bias
xload2 iref2 0 diode_load
xbias3 vdd vdd vdd 0 0 0 iref3 ibc3 ibota3 ibcmfb3 vcm3 vdd 0 bias
xload3 iref3 0 diode_load
xbias4 vdd 0 0 vdd 0 0 iref4 ibc4 ibota4 ibcmfb4 vcm4 vdd 0 bias
xload4 iref4 0 diode_load
xbias5 vdd vdd 0 vdd 0 0 iref5 ibc5 ibota5 ibcmfb5 vcm5 vdd 0 bias
xload5 iref5 0 diode_load
xbias6 vdd 0 vdd vdd 0 0 iref6 ibc6 ibota6 ibcmfb6 vcm6 vdd 0 bias
xload6 iref6 0 diode_load
xbias7 vdd vdd vdd vdd 0 0 iref7 ibc7 ibota7 ibcmfb7 vcm7 vdd 0 bias
xload7 iref7 0 diode_load
xbias8 vdd 0 0 0 vdd 0 iref8 ibc8 ibota8 ibcmfb8 vcm8 vdd 0 bias
xload8 iref8 0 diode_load
xbias9 vdd vdd 0 0 vdd 0 iref9 ibc9 ibota9 ibcmfb9 vcm9 vdd 0 bias
xload9 iref9 0 diode_load
xbias10 vdd 0 vdd 0 vdd 0 iref10 ibc10 ibota10 ibcmfb10 vcm10 vdd 0 bias
xload10 iref10 0 diode_load
xbias11 vdd vdd vdd 0 vdd 0 iref11 ibc11 ibota11 ibcmfb11 vcm11 vdd 0 bias
xload11 iref11 0 diode_load
xbias12 vdd 0 0 vdd vdd 0 iref12 ibc12 ibota12 ibcmfb12 vcm12 vdd 0 bias
xload12 iref12 0 diode_load
xbias13 vdd vdd 0 vdd vdd 0 iref13 ibc13 ibota13 ibcmfb13 vcm13 vdd 0 bias
xload13 iref13 0 diode_load
xbias14 vdd 0 vdd vdd vdd 0 iref14 ibc14 ibota14 ibcmfb14 vcm14 vdd 0 bias
xload14 iref14 0 diode_load
xbias15 vdd vdd vdd vdd vdd 0 iref15 ibc15 ibota15 ibcmfb15 vcm15 vdd 0 bias
xload15 iref15 0 diode_load
xbias16 vdd 0 0 0 0 vdd iref16 ibc16 ibota16 ibcmfb16 vcm16 vdd 0 bias
xload16 iref16 0 diode_load
xbias17 vdd vdd 0 0 0 vdd iref17 ibc17 ibota17 ibcmfb17 vcm17 vdd 0 bias
xload17 iref17 0 diode_load
xbias18 vdd 0 vdd 0 0 vdd iref18 ibc18 ibota18 ibcmfb18 vcm18 vdd 0 bias
xload18 iref18 0 diode_load
xbias19 vdd vdd vdd 0 0 vdd iref19 ibc19 ibota19 ibcmfb19 vcm19 vdd 0 bias
xload19 iref19 0 diode_load
xbias20 vdd 0 0 vdd 0 vdd iref20 ibc20 ibota20 ibcmfb20 vcm20 vdd 0 bias
xload20 iref20 0 diode_load
xbias21 vdd vdd 0 vdd 0 vdd iref21 ibc21 ibota21 ibcmfb21 vcm21 vdd 0 bias
xload21 iref21 0 diode_load
xbias22 vdd 0 vdd vdd 0 vdd iref22 ibc22 ibota22 ibcmfb22 vcm22 vdd 0 bias
xload22 iref22 0 diode_load
xbias23 vdd vdd vdd vdd 0 vdd iref23 ibc23 ibota23 ibcmfb23 vcm23 vdd 0 bias
xload23 iref23 0 diode_load
xbias24 vdd 0 0 0 vdd vdd iref24 ibc24 ibota24 ibcmfb24 vcm24 vdd 0 bias
xload24 iref24 0 diode_load
xbias25 vdd vdd 0 0 vdd vdd iref25 ibc25 ibota25 ibcmfb25 vcm25 vdd 0 bias
xload25 iref25 0 diode_load
xbias26 vdd 0 vdd 0 vdd vdd iref26 ibc26 ibota26 ibcmfb26 vcm26 vdd 0 bias
xload26 iref26 0 diode_load
xbias27 vdd vdd vdd 0 vdd vdd iref27 ibc27 ibota27 ibcmfb27 vcm27 vdd 0 bias
xload27 iref27 0 diode_load
xbias28 vdd 0 0 vdd vdd vdd iref28 ibc28 ibota28 ibcmfb28 vcm28 vdd 0 bias
xload28 iref28 0 diode_load
xbias29 vdd vdd 0 vdd vdd vdd iref29 ibc29 ibota29 ibcmfb29 vcm29 vdd 0 bias
xload29 iref29 0 diode_load
xbias30 vdd 0 vdd vdd vdd vdd iref30 ibc30 ibota30 ibcmfb30 vcm30 vdd 0 bias
xload30 iref30 0 diode_load
xbias31 vdd vdd vdd vdd vdd vdd iref31 ibc31 ibota31 ibcmfb31 vcm31 vdd 0 bias
xload31 iref31 0 diode_load
