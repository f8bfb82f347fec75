* KOMET-XTAL analog top

.subckt komet_xtal_analog vdd vss xp xn pd sq_pd hp_sel0 hp_sel1 clk_out ready csel0 csel1 csel2
+ csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 csel16 csel17
+ csel18 csel19 csel20 csel21 csel22 csel23 csel24 csel25 csel26 csel27 csel28 csel29 csel30 csel31
+ csel32 csel33 csel34 csel35 csel36 csel37 csel38 csel39 csel40 csel41 csel42 csel43 csel44 csel45
+ csel46 csel47 csel48 csel49 csel50 csel51 csel52 csel53 csel54 csel55 csel56 csel57 csel58 csel59
+ csel60 csel61 csel62 full0 full1 full2 full3 full4 full5 full6 full7 full8 full9 full10 full11
+ full12 full13 full14 full15 full16 full17 full18 full19 full20 full21 full22 full23 full24 full25
+ full26 full27 full28 full29 full30 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 sub8 sub9 sub10 sub11
+ sub12 sub13 sub14 sub15 sub16 sub17 sub18 sub19 sub20 sub21 sub22 sub23 sub24 sub25 sub26 sub27
+ sub28 sub29 sub30 sub31 sub32 sub33 sub34 sub35 sub36 sub37 sub38 sub39 sub40 sub41 sub42 sub43
+ sub44 sub45 sub46 sub47 sub48 sub49 sub50 sub51 sub52 sub53 sub54 sub55 sub56 sub57 sub58 sub59
+ sub60 sub61 sub62 sub63 sub64 sub65 sub66 sub67 sub68 sub69 sub70 sub71 sub72 sub73 sub74 sub75
+ sub76 sub77 sub78 sub79 sub80 sub81 sub82 sub83 sub84 sub85 sub86 sub87 sub88 sub89 sub90 sub91
+ sub92 sub93 sub94 sub95 sub96 sub97 sub98 sub99 sub100 sub101 sub102 sub103 sub104 sub105 sub106
+ sub107 sub108 sub109 sub110 sub111 sub112 sub113 sub114 sub115 sub116 sub117 sub118 sub119 sub120
+ sub121 sub122 sub123 sub124 sub125 sub126 sub127 sub128 sub129 sub130 sub131 sub132 sub133 sub134
+ sub135 sub136 sub137 sub138 sub139 sub140 sub141 sub142 sub143 sub144 sub145 sub146 sub147 sub148
+ sub149 sub150 sub151 sub152 sub153 sub154 sub155 sub156 sub157 sub158 sub159

* Bias and core
* READY releases the core's start-up ceiling on its tail, which csel7 to csel55 step every 8 coarse codes
xbias vdd vss pd ibias gm_bias
xcore vdd vss xp xn ibias vpeak pd hp_sel0 hp_sel1 ready csel7 csel15 csel23 csel31 csel39 csel47 csel55
+ xtal_core

* Arrays, one copy a pin
xcoarsep xp vss csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12
+ csel13 csel14 csel15 csel16 csel17 csel18 csel19 csel20 csel21 csel22 csel23 csel24 csel25 csel26
+ csel27 csel28 csel29 csel30 csel31 csel32 csel33 csel34 csel35 csel36 csel37 csel38 csel39 csel40
+ csel41 csel42 csel43 csel44 csel45 csel46 csel47 csel48 csel49 csel50 csel51 csel52 csel53 csel54
+ csel55 csel56 csel57 csel58 csel59 csel60 csel61 csel62 coarse_array
xcoarsen xn vss csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12
+ csel13 csel14 csel15 csel16 csel17 csel18 csel19 csel20 csel21 csel22 csel23 csel24 csel25 csel26
+ csel27 csel28 csel29 csel30 csel31 csel32 csel33 csel34 csel35 csel36 csel37 csel38 csel39 csel40
+ csel41 csel42 csel43 csel44 csel45 csel46 csel47 csel48 csel49 csel50 csel51 csel52 csel53 csel54
+ csel55 csel56 csel57 csel58 csel59 csel60 csel61 csel62 coarse_array
xfinep xp vss full0 full1 full2 full3 full4 full5 full6 full7 full8 full9 full10 full11 full12
+ full13 full14 full15 full16 full17 full18 full19 full20 full21 full22 full23 full24 full25 full26
+ full27 full28 full29 full30 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 sub8 sub9 sub10 sub11 sub12
+ sub13 sub14 sub15 sub16 sub17 sub18 sub19 sub20 sub21 sub22 sub23 sub24 sub25 sub26 sub27 sub28
+ sub29 sub30 sub31 sub32 sub33 sub34 sub35 sub36 sub37 sub38 sub39 sub40 sub41 sub42 sub43 sub44
+ sub45 sub46 sub47 sub48 sub49 sub50 sub51 sub52 sub53 sub54 sub55 sub56 sub57 sub58 sub59 sub60
+ sub61 sub62 sub63 sub64 sub65 sub66 sub67 sub68 sub69 sub70 sub71 sub72 sub73 sub74 sub75 sub76
+ sub77 sub78 sub79 sub80 sub81 sub82 sub83 sub84 sub85 sub86 sub87 sub88 sub89 sub90 sub91 sub92
+ sub93 sub94 sub95 sub96 sub97 sub98 sub99 sub100 sub101 sub102 sub103 sub104 sub105 sub106 sub107
+ sub108 sub109 sub110 sub111 sub112 sub113 sub114 sub115 sub116 sub117 sub118 sub119 sub120 sub121
+ sub122 sub123 sub124 sub125 sub126 sub127 sub128 sub129 sub130 sub131 sub132 sub133 sub134 sub135
+ sub136 sub137 sub138 sub139 sub140 sub141 sub142 sub143 sub144 sub145 sub146 sub147 sub148 sub149
+ sub150 sub151 sub152 sub153 sub154 sub155 sub156 sub157 sub158 sub159 fine_array
xfinen xn vss full0 full1 full2 full3 full4 full5 full6 full7 full8 full9 full10 full11 full12
+ full13 full14 full15 full16 full17 full18 full19 full20 full21 full22 full23 full24 full25 full26
+ full27 full28 full29 full30 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 sub8 sub9 sub10 sub11 sub12
+ sub13 sub14 sub15 sub16 sub17 sub18 sub19 sub20 sub21 sub22 sub23 sub24 sub25 sub26 sub27 sub28
+ sub29 sub30 sub31 sub32 sub33 sub34 sub35 sub36 sub37 sub38 sub39 sub40 sub41 sub42 sub43 sub44
+ sub45 sub46 sub47 sub48 sub49 sub50 sub51 sub52 sub53 sub54 sub55 sub56 sub57 sub58 sub59 sub60
+ sub61 sub62 sub63 sub64 sub65 sub66 sub67 sub68 sub69 sub70 sub71 sub72 sub73 sub74 sub75 sub76
+ sub77 sub78 sub79 sub80 sub81 sub82 sub83 sub84 sub85 sub86 sub87 sub88 sub89 sub90 sub91 sub92
+ sub93 sub94 sub95 sub96 sub97 sub98 sub99 sub100 sub101 sub102 sub103 sub104 sub105 sub106 sub107
+ sub108 sub109 sub110 sub111 sub112 sub113 sub114 sub115 sub116 sub117 sub118 sub119 sub120 sub121
+ sub122 sub123 sub124 sub125 sub126 sub127 sub128 sub129 sub130 sub131 sub132 sub133 sub134 sub135
+ sub136 sub137 sub138 sub139 sub140 sub141 sub142 sub143 sub144 sub145 sub146 sub147 sub148 sub149
+ sub150 sub151 sub152 sub153 sub154 sub155 sub156 sub157 sub158 sub159 fine_array

* Squarer and detector
xsquarer vdd vss xp xn sq_pd clk_out squarer
xdetector vdd vss xp xn pd ready vpeak amp_detector

* Estimated wire loads
* The pin routes run past both arrays, so each carries about 1.0 pF besides the pad.
* The fine array's rails and strips hold 0.41 pF of it, so 0.59 pF stays here.
xwirep xp vss sky130_fd_pr__cap_mim_m3_1 w=16.965 l=16.965
xwiren xn vss sky130_fd_pr__cap_mim_m3_1 w=16.965 l=16.965
xwireb ibias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwirev vpeak vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwirec clk_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends komet_xtal_analog
