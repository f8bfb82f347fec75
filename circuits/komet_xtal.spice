* KOMET-XTAL top

.subckt komet_xtal vdd vss xp xn pd sq_pd hp_sel0 hp_sel1 rst_n update coarse0 coarse1 coarse2
+ coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 clk_out ready

* Analog blocks
xanalog vdd vss xp xn pd sq_pd hp_sel0 hp_sel1 clk_out ready csel0 csel1 csel2 csel3 csel4 csel5
+ csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 csel16 csel17 csel18 csel19
+ csel20 csel21 csel22 csel23 csel24 csel25 csel26 csel27 csel28 csel29 csel30 csel31 csel32 csel33
+ csel34 csel35 csel36 csel37 csel38 csel39 csel40 csel41 csel42 csel43 csel44 csel45 csel46 csel47
+ csel48 csel49 csel50 csel51 csel52 csel53 csel54 csel55 csel56 csel57 csel58 csel59 csel60 csel61
+ csel62 fine_full0 fine_full1 fine_full2 fine_full3 fine_full4 fine_full5 fine_full6 fine_full7
+ fine_full8 fine_full9 fine_full10 fine_full11 fine_full12 fine_full13 fine_full14 fine_full15
+ fine_full16 fine_full17 fine_full18 fine_full19 fine_full20 fine_full21 fine_full22 fine_full23
+ fine_full24 fine_full25 fine_full26 fine_full27 fine_full28 fine_full29 fine_full30 fine_sub0
+ fine_sub1 fine_sub2 fine_sub3 fine_sub4 fine_sub5 fine_sub6 fine_sub7 fine_sub8 fine_sub9
+ fine_sub10 fine_sub11 fine_sub12 fine_sub13 fine_sub14 fine_sub15 fine_sub16 fine_sub17 fine_sub18
+ fine_sub19 fine_sub20 fine_sub21 fine_sub22 fine_sub23 fine_sub24 fine_sub25 fine_sub26 fine_sub27
+ fine_sub28 fine_sub29 fine_sub30 fine_sub31 fine_sub32 fine_sub33 fine_sub34 fine_sub35 fine_sub36
+ fine_sub37 fine_sub38 fine_sub39 fine_sub40 fine_sub41 fine_sub42 fine_sub43 fine_sub44 fine_sub45
+ fine_sub46 fine_sub47 fine_sub48 fine_sub49 fine_sub50 fine_sub51 fine_sub52 fine_sub53 fine_sub54
+ fine_sub55 fine_sub56 fine_sub57 fine_sub58 fine_sub59 fine_sub60 fine_sub61 fine_sub62 fine_sub63
+ fine_sub64 fine_sub65 fine_sub66 fine_sub67 fine_sub68 fine_sub69 fine_sub70 fine_sub71 fine_sub72
+ fine_sub73 fine_sub74 fine_sub75 fine_sub76 fine_sub77 fine_sub78 fine_sub79 fine_sub80 fine_sub81
+ fine_sub82 fine_sub83 fine_sub84 fine_sub85 fine_sub86 fine_sub87 fine_sub88 fine_sub89 fine_sub90
+ fine_sub91 fine_sub92 fine_sub93 fine_sub94 fine_sub95 fine_sub96 fine_sub97 fine_sub98 fine_sub99
+ fine_sub100 fine_sub101 fine_sub102 fine_sub103 fine_sub104 fine_sub105 fine_sub106 fine_sub107
+ fine_sub108 fine_sub109 fine_sub110 fine_sub111 fine_sub112 fine_sub113 fine_sub114 fine_sub115
+ fine_sub116 fine_sub117 fine_sub118 fine_sub119 fine_sub120 fine_sub121 fine_sub122 fine_sub123
+ fine_sub124 fine_sub125 fine_sub126 fine_sub127 fine_sub128 fine_sub129 fine_sub130 fine_sub131
+ fine_sub132 fine_sub133 fine_sub134 fine_sub135 fine_sub136 fine_sub137 fine_sub138 fine_sub139
+ fine_sub140 fine_sub141 fine_sub142 fine_sub143 fine_sub144 fine_sub145 fine_sub146 fine_sub147
+ fine_sub148 fine_sub149 fine_sub150 fine_sub151 fine_sub152 fine_sub153 fine_sub154 fine_sub155
+ fine_sub156 fine_sub157 fine_sub158 fine_sub159 komet_xtal_analog

* Tuning logic, clocked by the squared clock
xlogic vdd vss clk_out rst_n update coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7
+ csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 csel16 csel17 csel18 csel19 csel20 csel21
+ csel22 csel23 csel24 csel25 csel26 csel27 csel28 csel29 csel30 csel31 csel32 csel33 csel34 csel35
+ csel36 csel37 csel38 csel39 csel40 csel41 csel42 csel43 csel44 csel45 csel46 csel47 csel48 csel49
+ csel50 csel51 csel52 csel53 csel54 csel55 csel56 csel57 csel58 csel59 csel60 csel61 csel62
+ fine_full0 fine_full1 fine_full2 fine_full3 fine_full4 fine_full5 fine_full6 fine_full7 fine_full8
+ fine_full9 fine_full10 fine_full11 fine_full12 fine_full13 fine_full14 fine_full15 fine_full16
+ fine_full17 fine_full18 fine_full19 fine_full20 fine_full21 fine_full22 fine_full23 fine_full24
+ fine_full25 fine_full26 fine_full27 fine_full28 fine_full29 fine_full30 fine_sub0 fine_sub1
+ fine_sub2 fine_sub3 fine_sub4 fine_sub5 fine_sub6 fine_sub7 fine_sub8 fine_sub9 fine_sub10
+ fine_sub11 fine_sub12 fine_sub13 fine_sub14 fine_sub15 fine_sub16 fine_sub17 fine_sub18 fine_sub19
+ fine_sub20 fine_sub21 fine_sub22 fine_sub23 fine_sub24 fine_sub25 fine_sub26 fine_sub27 fine_sub28
+ fine_sub29 fine_sub30 fine_sub31 fine_sub32 fine_sub33 fine_sub34 fine_sub35 fine_sub36 fine_sub37
+ fine_sub38 fine_sub39 fine_sub40 fine_sub41 fine_sub42 fine_sub43 fine_sub44 fine_sub45 fine_sub46
+ fine_sub47 fine_sub48 fine_sub49 fine_sub50 fine_sub51 fine_sub52 fine_sub53 fine_sub54 fine_sub55
+ fine_sub56 fine_sub57 fine_sub58 fine_sub59 fine_sub60 fine_sub61 fine_sub62 fine_sub63 fine_sub64
+ fine_sub65 fine_sub66 fine_sub67 fine_sub68 fine_sub69 fine_sub70 fine_sub71 fine_sub72 fine_sub73
+ fine_sub74 fine_sub75 fine_sub76 fine_sub77 fine_sub78 fine_sub79 fine_sub80 fine_sub81 fine_sub82
+ fine_sub83 fine_sub84 fine_sub85 fine_sub86 fine_sub87 fine_sub88 fine_sub89 fine_sub90 fine_sub91
+ fine_sub92 fine_sub93 fine_sub94 fine_sub95 fine_sub96 fine_sub97 fine_sub98 fine_sub99
+ fine_sub100 fine_sub101 fine_sub102 fine_sub103 fine_sub104 fine_sub105 fine_sub106 fine_sub107
+ fine_sub108 fine_sub109 fine_sub110 fine_sub111 fine_sub112 fine_sub113 fine_sub114 fine_sub115
+ fine_sub116 fine_sub117 fine_sub118 fine_sub119 fine_sub120 fine_sub121 fine_sub122 fine_sub123
+ fine_sub124 fine_sub125 fine_sub126 fine_sub127 fine_sub128 fine_sub129 fine_sub130 fine_sub131
+ fine_sub132 fine_sub133 fine_sub134 fine_sub135 fine_sub136 fine_sub137 fine_sub138 fine_sub139
+ fine_sub140 fine_sub141 fine_sub142 fine_sub143 fine_sub144 fine_sub145 fine_sub146 fine_sub147
+ fine_sub148 fine_sub149 fine_sub150 fine_sub151 fine_sub152 fine_sub153 fine_sub154 fine_sub155
+ fine_sub156 fine_sub157 fine_sub158 fine_sub159 xtal_logic

.ends komet_xtal
