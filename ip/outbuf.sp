.subckt outbuf ckp ckn trim0 trim1 trim2 trim3 trim4 clk_out clk_outb vdd vss

* TRIM COMPLEMENTS
Nptb0 trimb0 trim0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nntb0 trimb0 trim0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nptb1 trimb1 trim1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nntb1 trimb1 trim1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nptb2 trimb2 trim2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nntb2 trimb2 trim2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nptb3 trimb3 trim3 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nntb3 trimb3 trim3 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nptb4 trimb4 trim4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nntb4 trimb4 trim4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* INPUT BUFFER P
Npi1p ap ckp vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ light load on the ring
Nni1p ap ckp vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ light load on the ring
Npi2p bp ap vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nni2p bp ap vss vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n

* SKEW STAGE 1 P
* Each bit drives the pull-up and pull-down legs of a stage together, so a code step moves
* strength from one edge to the other. Stage 2 and the n chain take the opposite sense.
Nps1pb sp bp s1ppb vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nps1pbs s1ppb vss vdd vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nns1pb sp bp s1pnb vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nns1pbs s1pnb vdd vss vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nps1p0 sp bp s1pp0 vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nps1p0s s1pp0 trim0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nns1p0 sp bp s1pn0 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nns1p0s s1pn0 trim0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nps1p1 sp bp s1pp1 vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nps1p1s s1pp1 trim1 vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nns1p1 sp bp s1pn1 vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nns1p1s s1pn1 trim1 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nps1p2 sp bp s1pp2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nps1p2s s1pp2 trim2 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nns1p2 sp bp s1pn2 vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nns1p2s s1pn2 trim2 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nps1p3 sp bp s1pp3 vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nps1p3s s1pp3 trim3 vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nns1p3 sp bp s1pn3 vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nns1p3s s1pn3 trim3 vss vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nps1p4 sp bp s1pp4 vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nps1p4s s1pp4 trim4 vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns1p4 sp bp s1pn4 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nns1p4s s1pn4 trim4 vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns1pc vss sp vss vss nmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span
Nps1pc vdd sp vdd vdd pmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span

* SKEW STAGE 2 P
Nps2pb tp sp s2ppb vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nps2pbs s2ppb vss vdd vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nns2pb tp sp s2pnb vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nns2pbs s2pnb vdd vss vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nps2p0 tp sp s2pp0 vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nps2p0s s2pp0 trimb0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nns2p0 tp sp s2pn0 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nns2p0s s2pn0 trimb0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nps2p1 tp sp s2pp1 vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nps2p1s s2pp1 trimb1 vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nns2p1 tp sp s2pn1 vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nns2p1s s2pn1 trimb1 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nps2p2 tp sp s2pp2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nps2p2s s2pp2 trimb2 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nns2p2 tp sp s2pn2 vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nns2p2s s2pn2 trimb2 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nps2p3 tp sp s2pp3 vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nps2p3s s2pp3 trimb3 vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nns2p3 tp sp s2pn3 vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nns2p3s s2pn3 trimb3 vss vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nps2p4 tp sp s2pp4 vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nps2p4s s2pp4 trimb4 vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns2p4 tp sp s2pn4 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nns2p4s s2pn4 trimb4 vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns2pc vss tp vss vss nmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span
Nps2pc vdd tp vdd vdd pmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span

* DRIVER P
Npb1p up tp vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nnb1p up tp vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Npfp clk_out up vdd vdd pmos_lvt nfin=72 l=21n asej=104976a adej=104976a psej=3888n pdej=3888n $ 100 fF at 4.8 GHz, full swing at ss
Nnfp clk_out up vss vss nmos_lvt nfin=64 l=21n asej=93312a adej=93312a psej=3456n pdej=3456n $ 100 fF at 4.8 GHz, full swing at ss

* INPUT BUFFER N
Npi1n an ckn vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ light load on the ring
Nni1n an ckn vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ light load on the ring
Npi2n bn an vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nni2n bn an vss vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n

* SKEW STAGE 1 N
Nps1nb sn bn s1npb vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nps1nbs s1npb vss vdd vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nns1nb sn bn s1nnb vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nns1nbs s1nnb vdd vss vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nps1n0 sn bn s1np0 vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nps1n0s s1np0 trimb0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nns1n0 sn bn s1nn0 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nns1n0s s1nn0 trimb0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nps1n1 sn bn s1np1 vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nps1n1s s1np1 trimb1 vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nns1n1 sn bn s1nn1 vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nns1n1s s1nn1 trimb1 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nps1n2 sn bn s1np2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nps1n2s s1np2 trimb2 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nns1n2 sn bn s1nn2 vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nns1n2s s1nn2 trimb2 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nps1n3 sn bn s1np3 vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nps1n3s s1np3 trimb3 vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nns1n3 sn bn s1nn3 vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nns1n3s s1nn3 trimb3 vss vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nps1n4 sn bn s1np4 vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nps1n4s s1np4 trimb4 vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns1n4 sn bn s1nn4 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nns1n4s s1nn4 trimb4 vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns1nc vss sn vss vss nmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span
Nps1nc vdd sn vdd vdd pmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span

* SKEW STAGE 2 N
Nps2nb tn sn s2npb vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nps2nbs s2npb vss vdd vdd pmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nns2nb tn sn s2nnb vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ base leg, sets the trim linearity
Nns2nbs s2nnb vdd vss vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Nps2n0 tn sn s2np0 vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nps2n0s s2np0 trim0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nns2n0 tn sn s2nn0 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n $ weight 1
Nns2n0s s2nn0 trim0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nps2n1 tn sn s2np1 vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nps2n1s s2np1 trim1 vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nns2n1 tn sn s2nn1 vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weight 2
Nns2n1s s2nn1 trim1 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nps2n2 tn sn s2np2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nps2n2s s2np2 trim2 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nns2n2 tn sn s2nn2 vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ weight 4
Nns2n2s s2nn2 trim2 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nps2n3 tn sn s2np3 vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nps2n3s s2np3 trim3 vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nns2n3 tn sn s2nn3 vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ weight 8
Nns2n3s s2nn3 trim3 vss vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nps2n4 tn sn s2np4 vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nps2n4s s2np4 trim4 vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns2n4 tn sn s2nn4 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ weight 16
Nns2n4s s2nn4 trim4 vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nns2nc vss tn vss vss nmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span
Nps2nc vdd tn vdd vdd pmos_lvt nfin=184 l=21n asej=268272a adej=268272a psej=9936n pdej=9936n $ gate capacitance sets the trim span

* DRIVER N
Npb1n un tn vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nnb1n un tn vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Npfn clk_outb un vdd vdd pmos_lvt nfin=72 l=21n asej=104976a adej=104976a psej=3888n pdej=3888n $ 100 fF at 4.8 GHz, full swing at ss
Nnfn clk_outb un vss vss nmos_lvt nfin=64 l=21n asej=93312a adej=93312a psej=3456n pdej=3456n $ 100 fF at 4.8 GHz, full swing at ss

* CROSS-COUPLED PAIR
Npxp un up vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weak, holds the outputs complementary
Nnxp un up vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weak, holds the outputs complementary
Npxn up un vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weak, holds the outputs complementary
Nnxn up un vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ weak, holds the outputs complementary

* WIRE LOAD
Cwtrimb0 trimb0 vss {0.15f*wscale}
Cwtrimb1 trimb1 vss {0.15f*wscale}
Cwtrimb2 trimb2 vss {0.15f*wscale}
Cwtrimb3 trimb3 vss {0.15f*wscale}
Cwtrimb4 trimb4 vss {0.15f*wscale}
Cwap ap vss {0.15f*wscale}
Cwbp bp vss {0.15f*wscale}
Cws1ppb s1ppb vss {0.15f*wscale}
Cws1pnb s1pnb vss {0.15f*wscale}
Cws1pp0 s1pp0 vss {0.15f*wscale}
Cws1pn0 s1pn0 vss {0.15f*wscale}
Cws1pp1 s1pp1 vss {0.15f*wscale}
Cws1pn1 s1pn1 vss {0.15f*wscale}
Cws1pp2 s1pp2 vss {0.15f*wscale}
Cws1pn2 s1pn2 vss {0.15f*wscale}
Cws1pp3 s1pp3 vss {0.15f*wscale}
Cws1pn3 s1pn3 vss {0.15f*wscale}
Cws1pp4 s1pp4 vss {0.15f*wscale}
Cws1pn4 s1pn4 vss {0.15f*wscale}
Cwsp sp vss {0.15f*wscale}
Cws2ppb s2ppb vss {0.15f*wscale}
Cws2pnb s2pnb vss {0.15f*wscale}
Cws2pp0 s2pp0 vss {0.15f*wscale}
Cws2pn0 s2pn0 vss {0.15f*wscale}
Cws2pp1 s2pp1 vss {0.15f*wscale}
Cws2pn1 s2pn1 vss {0.15f*wscale}
Cws2pp2 s2pp2 vss {0.15f*wscale}
Cws2pn2 s2pn2 vss {0.15f*wscale}
Cws2pp3 s2pp3 vss {0.15f*wscale}
Cws2pn3 s2pn3 vss {0.15f*wscale}
Cws2pp4 s2pp4 vss {0.15f*wscale}
Cws2pn4 s2pn4 vss {0.15f*wscale}
Cwtp tp vss {0.15f*wscale}
Cwup up vss {0.15f*wscale}
Cwclk_out clk_out vss {0.15f*wscale}
Cwan an vss {0.15f*wscale}
Cwbn bn vss {0.15f*wscale}
Cws1npb s1npb vss {0.15f*wscale}
Cws1nnb s1nnb vss {0.15f*wscale}
Cws1np0 s1np0 vss {0.15f*wscale}
Cws1nn0 s1nn0 vss {0.15f*wscale}
Cws1np1 s1np1 vss {0.15f*wscale}
Cws1nn1 s1nn1 vss {0.15f*wscale}
Cws1np2 s1np2 vss {0.15f*wscale}
Cws1nn2 s1nn2 vss {0.15f*wscale}
Cws1np3 s1np3 vss {0.15f*wscale}
Cws1nn3 s1nn3 vss {0.15f*wscale}
Cws1np4 s1np4 vss {0.15f*wscale}
Cws1nn4 s1nn4 vss {0.15f*wscale}
Cwsn sn vss {0.15f*wscale}
Cws2npb s2npb vss {0.15f*wscale}
Cws2nnb s2nnb vss {0.15f*wscale}
Cws2np0 s2np0 vss {0.15f*wscale}
Cws2nn0 s2nn0 vss {0.15f*wscale}
Cws2np1 s2np1 vss {0.15f*wscale}
Cws2nn1 s2nn1 vss {0.15f*wscale}
Cws2np2 s2np2 vss {0.15f*wscale}
Cws2nn2 s2nn2 vss {0.15f*wscale}
Cws2np3 s2np3 vss {0.15f*wscale}
Cws2nn3 s2nn3 vss {0.15f*wscale}
Cws2np4 s2np4 vss {0.15f*wscale}
Cws2nn4 s2nn4 vss {0.15f*wscale}
Cwtn tn vss {0.15f*wscale}
Cwun un vss {0.15f*wscale}
Cwclk_outb clk_outb vss {0.15f*wscale}

.ends outbuf
