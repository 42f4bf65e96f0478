* sine_unfold: steering, sign switches and cascoded 1:10 output mirrors
.subckt sine_unfold vdd vss en mir_on iin idiode b0 b1 b2 b3 b4 b5 b6 b7 istbp istbn
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn el vmid

* control logic
* run is en and mir_on, it releases both output mirrors
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrnp1 runb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrnp2 runb mir_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrnn1 runb en rmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrnn2 rmid mir_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrip run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrin run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsip signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsin signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip0 thermb0 therm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin0 thermb0 therm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip1 thermb1 therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin1 thermb1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip2 thermb2 therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin2 thermb2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip3 thermb3 therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin3 thermb3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip4 thermb4 therm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin4 thermb4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip5 thermb5 therm5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin5 thermb5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip6 thermb6 therm6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin6 thermb6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtip7 thermb7 therm7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xtin7 thermb7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* cascode biases from one unit each
* vca puts every array drain near 0.2 V
xbpa vca vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xbda vca vca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* vcn leaves about 0.27 V across the sink mirror at full current, which its long units need
xbpn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* four l=12 nfets in series act as one diode of l=48
xbdn1 vcn vcn vcna vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbdn2 vcna vcn vcnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbdn3 vcnb vcn vcnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbdn4 vcnc vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* vcp leaves about 0.3 V across the source mirror at full current
xbnp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* two long pfets in series act as one diode of twice the length
xbdp1 vcp vcp vcpx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbdp2 vcpx vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* array cascodes, width in proportion to units for equal array drains
* The bias tap has no cascode, because vca comes from the bias it feeds
* and a cascode there would let that loop rest at zero current.
xcad iin vca idiode vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
xca0 c0 vca b0 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xca1 c1 vca b1 vss sky130_fd_pr__nfet_01v8 w=9.5 l=1 ad=2.755 as=2.755 pd=19.58 ps=19.58 nf=1
xca2 c2 vca b2 vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
xca3 c3 vca b3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xca4 c4 vca b4 vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xca5 c5 vca b5 vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nf=1
xca6 c6 vca b6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xca7 c7 vca b7 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xcatp gp vca istbp vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xcatn gr vca istbn vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1

* steering, each branch to the sum or to the dump at vdd
* the array cascodes hold the array drains, so the dump needs no matching
xss0 sum therm0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd0 vdd thermb0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xss1 sum therm1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd1 vdd thermb1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xss2 sum therm2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd2 vdd thermb2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xss3 sum therm3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd3 vdd thermb3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xss4 sum therm4 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd4 vdd thermb4 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xss5 sum therm5 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd5 vdd thermb5 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xss6 sum therm6 c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd6 vdd thermb6 c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xss7 sum therm7 c7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsd7 vdd thermb7 c7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* sign switches
xsgp gp sign sum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsgr gr signb sum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* source mirror 1:10, units w=5 l=20 for the peak ratio matching
xpi1 pm1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpi2 pm1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpic gp vcp pm1 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpo1 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo2 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo3 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo4 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo5 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo6 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo7 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo8 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo9 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo10 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo11 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo12 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo13 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo14 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo15 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo16 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo17 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo18 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo19 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xpo20 pm2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
* The output cascode is ten copies of xpic. One w=80 device sat 5 mV off xpic in gate-source
* voltage through the model's width terms, which took 0.08% off the source gain and left
* net charge on the electrode.
xpoc1 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc2 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc3 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc4 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc5 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc6 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc7 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc8 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc9 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpoc10 el vcp pm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* relay 1:1 into the sink mirror, four units a side
* Each unit is two source units in series. In strong inversion the spread of a unit's
* current falls with its length alone, so more units side by side would not help.
xri1a rin1 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xri1b rm1 gr rin1 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xri2a rin2 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xri2b rm1 gr rin2 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xri3a rin3 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xri3b rm1 gr rin3 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xri4a rin4 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xri4b rm1 gr rin4 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xric gr vcp rm1 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xro1a rout1 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xro1b rm2 gr rout1 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xro2a rout2 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xro2b rm2 gr rout2 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xro3a rout3 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xro3b rm2 gr rout3 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xro4a rout4 gr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xro4b rm2 gr rout4 vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xroc gn vcp rm2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* sink mirror 1:10, units of two w=3 l=15 nfets in series for the peak ratio matching
* A W/L of 0.1 goes as far into strong inversion as the 0.45 V under el at ss_cold allows.
* The upper nfet of a unit saturates at 0.13 to 0.16 V over the corners.
xni1a nin1 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xni1b nm1 gn nin1 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xni2a nin2 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xni2b nm1 gn nin2 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnic gn vcn nm1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xno1a nout1 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno1b nm2 gn nout1 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno2a nout2 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno2b nm2 gn nout2 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno3a nout3 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno3b nm2 gn nout3 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno4a nout4 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno4b nm2 gn nout4 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno5a nout5 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno5b nm2 gn nout5 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno6a nout6 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno6b nm2 gn nout6 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno7a nout7 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno7b nm2 gn nout7 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno8a nout8 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno8b nm2 gn nout8 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno9a nout9 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno9b nm2 gn nout9 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno10a nout10 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno10b nm2 gn nout10 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno11a nout11 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno11b nm2 gn nout11 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno12a nout12 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno12b nm2 gn nout12 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno13a nout13 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno13b nm2 gn nout13 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno14a nout14 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno14b nm2 gn nout14 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno15a nout15 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno15b nm2 gn nout15 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno16a nout16 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno16b nm2 gn nout16 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno17a nout17 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno17b nm2 gn nout17 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno18a nout18 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno18b nm2 gn nout18 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno19a nout19 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno19b nm2 gn nout19 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno20a nout20 gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xno20b nm2 gn nout20 vss sky130_fd_pr__nfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* ten copies of xnic as at the source, l=2 for more drain voltage across the sink mirror
xnoc1 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc2 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc3 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc4 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc5 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc6 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc7 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc8 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc9 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xnoc10 el vcn nm2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* shutdown
* run low turns both output mirrors off within a few ns
xoffp gp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xoffr gr run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xoffn gn runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* The sink units' middle nodes keep their channel charge and fall to about -0.3 V as gn goes
* to 0. Left alone they refill from el through the cascodes, at 10 nA 8 us later, so vcn and
* nm2 are grounded too and the charge comes from vss.
xoffc vcn runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xoffm nm2 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* en low grounds the array gate, so every tap is off
xoffa iin enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* start-up boost
* Until the first step, one more bias unit pulls each pfet mirror gate down from vdd. The
* long units hold about 7 pF (gp) and 5 pF (gr) below threshold, which the 50 nA standby
* alone takes some 150 us to move, and the sink gate charges only once gr is down. therm0
* is high from the first step to the last, so the boost never runs with the sine. It runs
* again after the last step, with the return switch closed, until the guard turns the
* mirrors off about 76 us later.
xbsp bpa vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xbtp bpb thermb0 bpa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbrp gp run bpb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbsr bra vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xbtr brb thermb0 bra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbrr gr run brb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* handover kick
* Each cap puts the gate charge of a standby to step-0 swing on its mirror
* gate at the sign edge. Left to the 50 to 150 nA mirror currents, the 5 to 11 pF
* gates take several microseconds and the el crossing comes late.
* kickb has long channels for edges of about 100 ns, because a faster kick
* couples through the mirror drains into the cascodes and spikes el.
xkip kickb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xkin kickb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* each cap is about node capacitance x gate swing / vdd (gp 8.5 pF x 75 mV, gr 5 pF x 73 mV,
* gn 11 pF x 58 mV)
xkp gp kickb sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xkr gr sign sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkn gn kickb sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* electrode return switch
* The driver runs from vdd alone, so the switch stays closed while en falls and the output
* mirrors go off, and stays open in power-down while the stimulator uses el. A lone nfet
* suffices, because its source is the lower of el and vmid, never below 0.45 V, and its
* gate is at 0 V when open.
xerp rstb el_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xern rstb el_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xegp rstg rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xegn rstg rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xret el rstg vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* estimated wire loads
cw1 iin vss 20f
cw2 gp vss 10f
cw3 gn vss 10f
cw4 sum vss 10f
cw5 el vss 20f
cw6 kickb vss 10f
cw7 vmid vss 10f
cw8 rstg vss 5f

.ends sine_unfold
