.subckt demux8 DP DN CKP CKN RSTN D0P D0N D1P D1N D2P D2N D3P D3N
+ D4P D4N D5P D5N D6P D6N D7P D7N CKOP CKON NBIAS VCC VDD VSS

* dividers
* dividers two and three take their clock inverted and toggle half a stage period after the stage above launches
xdiv1 CKP CKN RSTN ck1p ck1n NBIAS VCC VDD VSS div2
xdiv2 ck1n ck1p RSTN ck2p ck2n NBIAS VCC VDD VSS div2
xdiv3 ck2n ck2p RSTN CKOP CKON NBIAS VCC VDD VSS div2

* stage 1
xdmx1 DP DN ck1p ck1n s1ep s1en s1lp s1ln NBIAS VCC VDD VSS demux2

* stage 2
xdmx2a s1lp s1ln ck2p ck2n b26p b26n b04p b04n NBIAS VCC VDD VSS demux2
xdmx2b s1ep s1en ck2p ck2n b37p b37n b15p b15n NBIAS VCC VDD VSS demux2

* stage 3
* a late output holds the earlier of its two bits, so the tree's natural order 0 4 2 6 1 5 3 7 is undone here
xdmx3a b04p b04n CKOP CKON D4P D4N D0P D0N NBIAS VCC VDD VSS demux2
xdmx3b b15p b15n CKOP CKON D5P D5N D1P D1N NBIAS VCC VDD VSS demux2
xdmx3c b26p b26n CKOP CKON D6P D6N D2P D2N NBIAS VCC VDD VSS demux2
xdmx3d b37p b37n CKOP CKON D7P D7N D3P D3N NBIAS VCC VDD VSS demux2

* wire estimates
xwck1p ck1p VSS cparasitic c=6f $ 30 um
xwck1n ck1n VSS cparasitic c=6f $ 30 um
xwck2p ck2p VSS cparasitic c=12f $ 60 um
xwck2n ck2n VSS cparasitic c=12f $ 60 um
xwck3p CKOP VSS cparasitic c=24f $ 120 um to four stage-3 cells
xwck3n CKON VSS cparasitic c=24f $ 120 um to four stage-3 cells
xws1ep s1ep VSS cparasitic c=8f $ 40 um
xws1en s1en VSS cparasitic c=8f $ 40 um
xws1lp s1lp VSS cparasitic c=8f $ 40 um
xws1ln s1ln VSS cparasitic c=8f $ 40 um
xwb04p b04p VSS cparasitic c=10f $ 50 um
xwb04n b04n VSS cparasitic c=10f $ 50 um
xwb15p b15p VSS cparasitic c=10f $ 50 um
xwb15n b15n VSS cparasitic c=10f $ 50 um
xwb26p b26p VSS cparasitic c=10f $ 50 um
xwb26n b26n VSS cparasitic c=10f $ 50 um
xwb37p b37p VSS cparasitic c=10f $ 50 um
xwb37n b37n VSS cparasitic c=10f $ 50 um

.ends demux8
