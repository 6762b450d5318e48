* outbuf: output clock buffer, ring tap (INP/INN) to the ADC sampler (CLKP/CLKN, 30 fF a side)
* INP/INN: ring tap, each side about 0.0-0.05 V to VSW (~0.35 V), near-sinusoidal, 3-4 GHz;
*   DC-blocked here, so the tap's mean level does not matter. Load on the tap: about 1.0 fF
*   and 5 uS a side at 4 GHz (CC1 into S1's input) plus the 0.5 fF wire (tb_outbuf, tt).
* CLKP/CLKN: rail-to-rail, complementary; CLKP in phase with INP.
* Chain per side: CC1 -> S1 (self-biased, kept linear: RF1 limits its swing)
*   -> CC2 -> S2 (self-biased, squares) -> S3 -> S4 driver.
* Why two AC-coupled stages: a self-biased inverter cancels its threshold offset only while
*   its output stays a sine around its trip (mean out = trip). A clipped output has mean
*   VDD*duty instead, so the offset leaks into the duty. S1 stays unclipped; the first
*   clipping stage (S2) sees S1's larger swing, which lowers the leak (one stage: duty
*   sigma 0.75%; two: 0.51%, tb_outbuf tt, 10 seeds, doc/notes/outbuf.md).
* Cross-coupled inverter pairs on S2, S3 and S4 outputs make the sides switch together: a
*   duty error common to both (tap shape, P/N skew at a corner) cancels, and each side's own
*   error is shared with the other.
* Sizes from doc/devtables.md (tt): P/N fins about 5:4 (ID 4.1 vs 5.8 uA a fin at VDD/2,
*   30 vs 37 uA at full drive) puts every trip near VDD/2.
.subckt outbuf INP INN CLKP CLKN VDD VSS
* --- S1: linear self-biased inverter
CC1P INP ap {1f*cscale}     $ 1 fF: the tap sees ~1 fF; with RF1 sets S1's input swing
CC1N INN an {1f*cscale}     $ as CC1P
RF1P bp ap {100k*rscale}    $ swing limit: bp 0.05-0.64 V at tt, 0.02-0.64 V at ss_cold (tb_outbuf)
RF1N bn an {100k*rscale}    $ as RF1P
Ns1np bp ap VSS VSS nmos_lvt nfin=3   $ gm 0.23 mS (N) + 0.21 mS (P) at trip (devtables)
Ns1pp bp ap VDD VDD pmos_lvt nfin=4   $ 4:3: trip near VDD/2 (0.348 V at tt)
Ns1nn bn an VSS VSS nmos_lvt nfin=3   $ as Ns1np
Ns1pn bn an VDD VDD pmos_lvt nfin=4   $ as Ns1pp
* --- S2: self-biased inverter that squares S1's sine
CC2P bp bq {5f*cscale}      $ 5 fF >> S2 gate (~0.5 fF with Miller): 90% of S1's swing arrives
CC2N bn bm {5f*cscale}      $ as CC2P
RF2P cp bq {500k*rscale}    $ bias only: RF2*CC2/(1+A) corner well under 3 GHz
RF2N cn bm {500k*rscale}    $ as RF2P
Ns2np cp bq VSS VSS nmos_lvt nfin=3   $ S1-sized: S1 sees a light load
Ns2pp cp bq VDD VDD pmos_lvt nfin=4   $ 4:3
Ns2nn cn bm VSS VSS nmos_lvt nfin=3   $ as Ns2np
Ns2pn cn bm VDD VDD pmos_lvt nfin=4   $ as Ns2pp
* cross-coupled pair on cp/cn: 1/3 of S2, aligns edges without latching against S2
Nx2np cp cn VSS VSS nmos_lvt nfin=1   $ cn -> cp
Nx2pp cp cn VDD VDD pmos_lvt nfin=1   $ 1 fin: smallest P
Nx2nn cn cp VSS VSS nmos_lvt nfin=1   $ cp -> cn
Nx2pn cn cp VDD VDD pmos_lvt nfin=1   $ as Nx2pp
* --- S3: taper toward the driver (fanout ~5 from S2)
Ns3np dp cp VSS VSS nmos_lvt nfin=16  $ drives S4 (126 fins, ~7 fF) with FO ~4
Ns3pp dp cp VDD VDD pmos_lvt nfin=20  $ 5:4
Ns3nn dn cn VSS VSS nmos_lvt nfin=16  $ as Ns3np
Ns3pn dn cn VDD VDD pmos_lvt nfin=20  $ as Ns3pp
* cross-coupled pair on dp/dn: 1/5 of S3
Nx3np dp dn VSS VSS nmos_lvt nfin=3   $ dn -> dp
Nx3pp dp dn VDD VDD pmos_lvt nfin=4   $ 4:3
Nx3nn dn dp VSS VSS nmos_lvt nfin=3   $ dp -> dn
Nx3pn dn dp VDD VDD pmos_lvt nfin=4   $ as Nx3pp
* --- S4: driver into 30 fF + route; fast edges keep its own mismatch's delay shift small
Ns4np CLKP dp VSS VSS nmos_lvt nfin=56  $ ~250 ohm into ~34 fF: 20-80% fall 8.3 ps (tt)
Ns4pp CLKP dp VDD VDD pmos_lvt nfin=70  $ 5:4 to N: rise = fall; 50.0% duty at tt on a pure sine
Ns4nn CLKN dn VSS VSS nmos_lvt nfin=56  $ as Ns4np
Ns4pn CLKN dn VDD VDD pmos_lvt nfin=70  $ as Ns4pp
* cross-coupled pair on the outputs: 1/7 of S4, pulls the late edge toward the early one
Nx4np CLKP CLKN VSS VSS nmos_lvt nfin=8   $ CLKN -> CLKP
Nx4pp CLKP CLKN VDD VDD pmos_lvt nfin=10  $ 5:4
Nx4nn CLKN CLKP VSS VSS nmos_lvt nfin=8   $ CLKP -> CLKN
Nx4pn CLKN CLKP VDD VDD pmos_lvt nfin=10  $ as Nx4pp
* --- wire loads (wscale = 2 stands in for layout)
C_w_INP INP 0 {0.5f*wscale}     $ ring tap to the buffer, ~10 um
C_w_INN INN 0 {0.5f*wscale}
C_w_ap ap 0 {0.2f*wscale}       $ CC1 plate, S1 gates, RF1
C_w_an an 0 {0.2f*wscale}
C_w_bp bp 0 {0.2f*wscale}       $ S1 drains, RF1, CC2 plate
C_w_bn bn 0 {0.2f*wscale}
C_w_bq bq 0 {0.2f*wscale}       $ CC2 plate, S2 gates, RF2
C_w_bm bm 0 {0.2f*wscale}
C_w_cp cp 0 {0.3f*wscale}       $ S2 drains, cross pair, S3 gates, RF2
C_w_cn cn 0 {0.3f*wscale}
C_w_dp dp 0 {0.6f*wscale}       $ S3 drains, cross pair, S4 gates (126 fins wide)
C_w_dn dn 0 {0.6f*wscale}
C_w_CLKP CLKP 0 {2f*wscale}     $ S4 and cross-pair drains, route to the ADC, ~40 um
C_w_CLKN CLKN 0 {2f*wscale}
.ends outbuf
