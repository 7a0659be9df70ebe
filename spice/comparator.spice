* comparator
.subckt comparator inp inn clk en out clk_cal vdet vdd vss ib

* detector bias and mirror reference
* Take vdet from the ib pin through a resistor that carries no DC current. It sits one
* nmos Vgs plus 0.34 V above vss, so the detector sources stay near 0.3 V over corners.
XRD ib nbias vss rppd w=1u l=65u  $ 17 kohm, lifts vdet 0.34 V above the diode
XMB nbias nbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 20 uA diode, long for mirror accuracy
XRV ib vdet vss rhigh w=0.5u l=6.8u  $ 20 kohm, filters the mirror output, no DC current
XCD vdet vss cap_cmim w=18.3u l=18.3u  $ 500 fF, holds vdet against gate and switch kicks

* preamp tail bias
XMN1 pbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA, half the diode
XMP1 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA diode
XMP2 ptail pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 20 uA tail, twice the diode

* first stage
* Tie the pair's n-well to its source, because body effect would cost a third of the gain.
XMP3 an inp ptail ptail sg13_lv_pmos w=48u l=0.5u ng=8 as=10.8p ad=9.6p ps=63.6u pd=51.2u  $ 10 uA near weak inversion for gain
XMP4 ap inn ptail ptail sg13_lv_pmos w=48u l=0.5u ng=8 as=10.8p ad=9.6p ps=63.6u pd=51.2u  $ 10 uA near weak inversion for gain
XRLP ap vss vss rppd w=0.5u l=80u  $ 42 kohm, gain near 9 with 0.2 V left across the pair
XRLN an vss vss rppd w=0.5u l=80u  $ 42 kohm, gain near 9 with 0.2 V left across the pair

* first offset storage
XCTP ap yp cap_cmim w=18.3u l=18.3u  $ 500 fF, keeps 0.95 of the swing at the second-stage gate
XCTN an yn cap_cmim w=18.3u l=18.3u  $ 500 fF, keeps 0.95 of the swing at the second-stage gate
XSNYP yp hold vreset vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection
XSPYP yp holdn vreset vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection
XSNYN yn hold vreset vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection
XSPYN yn holdn vreset vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection

* second stage reset level
XRR nbias vreset vss rhigh w=0.5u l=6.8u  $ 20 kohm, filters the diode node, no DC current
XCR vreset vss cap_cmim w=18.3u l=18.3u  $ 500 fF, holds the reset level against switch kicks

* second stage
* The second stage has its own stored offset, so the latch offset is divided by both gains
* and the latch kicks back into the second stage, not into the first storage nodes.
XMP5 ptail2 pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA tail, copy of the diode
XMP6 zn yp ptail2 ptail2 sg13_lv_pmos w=24u l=0.5u ng=4 as=5.4p ad=4.8p ps=32.4u pd=26.4u  $ 5 uA near weak inversion for gain
XMP7 zp yn ptail2 ptail2 sg13_lv_pmos w=24u l=0.5u ng=4 as=5.4p ad=4.8p ps=32.4u pd=26.4u  $ 5 uA near weak inversion for gain
XRLZP zp vss vss rppd w=0.5u l=154u  $ 80 kohm, gain near 10 with the outputs near 0.4 V
XRLZN zn vss vss rppd w=0.5u l=154u  $ 80 kohm, gain near 10 with the outputs near 0.4 V

* second offset storage
XCSP zp xp cap_cmim w=25.8u l=25.8u  $ 1 pF, keeps 0.8 of the second-stage swing at the latch gate
XCSN zn xn cap_cmim w=25.8u l=25.8u  $ 1 pF, keeps 0.8 of the second-stage swing at the latch gate
XSNP xp hold vdet vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection
XSPP xp holdn vdet vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection
XSNN xn hold vdet vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection
XSPN xn holdn vdet vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ small for low charge injection

* strongarm latch
XL1 tail clkl vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.8p ps=9.2u pd=4.8u  $ fast tail switch
XL2 dp xp tail vss sg13_lv_nmos w=64u l=0.5u ng=16 as=13.6p ad=12.8p ps=78.8u pd=70.4u  $ 32 um2 for 1 mV pair offset, wide for gm
XL3 dn xn tail vss sg13_lv_nmos w=64u l=0.5u ng=16 as=13.6p ad=12.8p ps=78.8u pd=70.4u  $ 32 um2 for 1 mV pair offset, wide for gm
XL4 lp ln dp vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 8 um2, its offset is not divided by much gain
XL5 ln lp dn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 8 um2, its offset is not divided by much gain
XL6 lp ln vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=0.8p ps=9.2u pd=4.8u  $ 4 um2, its offset is not divided by much gain
XL7 ln lp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=0.8p ps=9.2u pd=4.8u  $ 4 um2, its offset is not divided by much gain
XL8 lp clkl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ reset
XL9 ln clkl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ reset
XL10 dp clkl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ reset
XL11 dn clkl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ reset

* latch output inverters
XI1 lpb lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ equal loads on both latch outputs
XI2 lpb lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ equal loads on both latch outputs
XI3 lnb ln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ equal loads on both latch outputs
XI4 lnb ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ equal loads on both latch outputs

* sr output latch
XS1 s1 lnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ series pair, twice minimum
XS2 q qb s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ series pair, twice minimum
XS3 q lnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XS4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XS5 s2 lpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ series pair, twice minimum
XS6 qb q s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ series pair, twice minimum
XS7 qb lpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XS8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic

* Clear the output latch while en is low. Its inputs both rest low then, so it would otherwise
* have no defined state at the operating point.
XS9 q hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ overrides the series pmos pull-up

* output driver
XO1 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ drives the logic input and wire
XO2 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the logic input and wire

* clock buffers
XC1 clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XC2 clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XC3 clkd clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XC4 clkd clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic

* enable buffers and storage switch drive
XE1 hold en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XE2 hold en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XE3 holdn hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XE4 holdn hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XE5 enn holdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XE6 enn holdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XE7 end enn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XE8 end enn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic

* Hold the latch in reset while en is low, so that no kickback reaches the stored
* offset or vdet. The gating enable comes three inverters after the switch drive,
* so the switches are open before the first evaluation. The latch evaluates while clk
* is low, so each decision reads a code held for the whole clock period.
XG1 clkg clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XG2 clkg end vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XG3 clkg clkn g1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ series pair, twice minimum
XG4 g1 end vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ series pair, twice minimum
XG5 clkl clkg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.8p ps=9.2u pd=4.8u  $ drives the latch tail and resets
XG6 clkl clkg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ drives the latch tail and resets

* logic clock
* The search loads its register on the falling edge of this copy of clk, several ns after the
* latch has started to decide. A latch input of 0.1 mV took 4 ns to resolve at tt, and a
* shorter delay let the logic take the previous decision.
XRK clkd clkr vss rhigh w=0.5u l=36.76u  $ 100 kohm, 10 ns with XCK, about 7 ns to the inverter threshold
XCK clkr vss cap_cmim w=8.2u l=8.2u  $ 100 fF, 10 ns with XRK
XK1 clkrn clkr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XK2 clkrn clkr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XK3 clk_cal clkrn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ drives the logic clock input and wire
XK4 clk_cal clkrn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the logic clock input and wire

* estimated wire loads
CWIP inp vss 5f
CWIN inn vss 5f
CWAP ap vss 3f
CWAN an vss 3f
CWYP yp vss 3f
CWYN yn vss 3f
CWZP zp vss 3f
CWZN zn vss 3f
CWXP xp vss 3f
CWXN xn vss 3f
CWLP lp vss 2f
CWLN ln vss 2f
CWCK clkl vss 5f
CWO out vss 10f
CWK clk_cal vss 10f
CWV vdet vss 20f
.ends
