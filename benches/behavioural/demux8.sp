.subckt demux8 DP DN CKP CKN RSTN D0P D0N D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N D6P D6N D7P D7N CKOP CKON VCC VDD VSS
xdiv1 CKP CKN RSTN c1p c1n VCC VDD VSS div2
xdiv2 c1n c1p RSTN c2p c2n VCC VDD VSS div2
xdiv3 c2n c2p RSTN CKOP CKON VCC VDD VSS div2
xs1 DP DN c1p c1n ep en lp ln VCC VDD VSS demux2
xs2e ep en c2p c2n eep een elp eln VCC VDD VSS demux2
xs2l lp ln c2p c2n lep len llp lln VCC VDD VSS demux2
xs3ee eep een CKOP CKON D0P D0N D4P D4N VCC VDD VSS demux2
xs3el elp eln CKOP CKON D2P D2N D6P D6N VCC VDD VSS demux2
xs3le lep len CKOP CKON D1P D1N D5P D5N VCC VDD VSS demux2
xs3ll llp lln CKOP CKON D3P D3N D7P D7N VCC VDD VSS demux2
.ends demux8
