magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -1000 -1000 1100 2500
<< nwell >>
rect -1100 -1100 1200 -900
rect -1100 2400 1200 2600
rect -1100 -900 -900 2400
rect 1000 -900 1200 2400
<< mvnmos >>
rect 0 0 100 1500
<< mvpsubdiff >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
rect -1500 -1500 1600 -1380
rect -1500 2880 1600 3000
rect -1500 -1380 -1380 2880
rect 1480 -1380 1600 2880
<< mvpsubdiffcont >>
rect -457 -457 -423 -423
rect -457 -389 -423 -355
rect -457 -321 -423 -287
rect -457 -253 -423 -219
rect -457 -185 -423 -151
rect -457 -117 -423 -83
rect -457 -49 -423 -15
rect -457 19 -423 53
rect -457 87 -423 121
rect -457 155 -423 189
rect -457 223 -423 257
rect -457 291 -423 325
rect -457 359 -423 393
rect -457 427 -423 461
rect -457 495 -423 529
rect -457 563 -423 597
rect -457 631 -423 665
rect -457 699 -423 733
rect -457 767 -423 801
rect -457 835 -423 869
rect -457 903 -423 937
rect -457 971 -423 1005
rect -457 1039 -423 1073
rect -457 1107 -423 1141
rect -457 1175 -423 1209
rect -457 1243 -423 1277
rect -457 1311 -423 1345
rect -457 1379 -423 1413
rect -457 1447 -423 1481
rect -457 1515 -423 1549
rect -457 1583 -423 1617
rect -457 1651 -423 1685
rect -457 1719 -423 1753
rect -457 1787 -423 1821
rect -457 1855 -423 1889
rect -457 1923 -423 1957
rect -389 -457 -355 -423
rect -389 1923 -355 1957
rect -321 -457 -287 -423
rect -321 1923 -287 1957
rect -253 -457 -219 -423
rect -253 1923 -219 1957
rect -185 -457 -151 -423
rect -185 1923 -151 1957
rect -117 -457 -83 -423
rect -117 1923 -83 1957
rect -49 -457 -15 -423
rect -49 1923 -15 1957
rect 19 -457 53 -423
rect 19 1923 53 1957
rect 87 -457 121 -423
rect 87 1923 121 1957
rect 155 -457 189 -423
rect 155 1923 189 1957
rect 223 -457 257 -423
rect 223 1923 257 1957
rect 291 -457 325 -423
rect 291 1923 325 1957
rect 359 -457 393 -423
rect 359 1923 393 1957
rect 427 -457 461 -423
rect 427 1923 461 1957
rect 523 -457 557 -423
rect 523 -389 557 -355
rect 523 -321 557 -287
rect 523 -253 557 -219
rect 523 -185 557 -151
rect 523 -117 557 -83
rect 523 -49 557 -15
rect 523 19 557 53
rect 523 87 557 121
rect 523 155 557 189
rect 523 223 557 257
rect 523 291 557 325
rect 523 359 557 393
rect 523 427 557 461
rect 523 495 557 529
rect 523 563 557 597
rect 523 631 557 665
rect 523 699 557 733
rect 523 767 557 801
rect 523 835 557 869
rect 523 903 557 937
rect 523 971 557 1005
rect 523 1039 557 1073
rect 523 1107 557 1141
rect 523 1175 557 1209
rect 523 1243 557 1277
rect 523 1311 557 1345
rect 523 1379 557 1413
rect 523 1447 557 1481
rect 523 1515 557 1549
rect 523 1583 557 1617
rect 523 1651 557 1685
rect 523 1719 557 1753
rect 523 1787 557 1821
rect 523 1855 557 1889
rect 523 1923 557 1957
rect -1457 -1457 -1423 -1423
rect -1457 -1389 -1423 -1355
rect -1457 -1321 -1423 -1287
rect -1457 -1253 -1423 -1219
rect -1457 -1185 -1423 -1151
rect -1457 -1117 -1423 -1083
rect -1457 -1049 -1423 -1015
rect -1457 -981 -1423 -947
rect -1457 -913 -1423 -879
rect -1457 -845 -1423 -811
rect -1457 -777 -1423 -743
rect -1457 -709 -1423 -675
rect -1457 -641 -1423 -607
rect -1457 -573 -1423 -539
rect -1457 -505 -1423 -471
rect -1457 -437 -1423 -403
rect -1457 -369 -1423 -335
rect -1457 -301 -1423 -267
rect -1457 -233 -1423 -199
rect -1457 -165 -1423 -131
rect -1457 -97 -1423 -63
rect -1457 -29 -1423 5
rect -1457 39 -1423 73
rect -1457 107 -1423 141
rect -1457 175 -1423 209
rect -1457 243 -1423 277
rect -1457 311 -1423 345
rect -1457 379 -1423 413
rect -1457 447 -1423 481
rect -1457 515 -1423 549
rect -1457 583 -1423 617
rect -1457 651 -1423 685
rect -1457 719 -1423 753
rect -1457 787 -1423 821
rect -1457 855 -1423 889
rect -1457 923 -1423 957
rect -1457 991 -1423 1025
rect -1457 1059 -1423 1093
rect -1457 1127 -1423 1161
rect -1457 1195 -1423 1229
rect -1457 1263 -1423 1297
rect -1457 1331 -1423 1365
rect -1457 1399 -1423 1433
rect -1457 1467 -1423 1501
rect -1457 1535 -1423 1569
rect -1457 1603 -1423 1637
rect -1457 1671 -1423 1705
rect -1457 1739 -1423 1773
rect -1457 1807 -1423 1841
rect -1457 1875 -1423 1909
rect -1457 1943 -1423 1977
rect -1457 2011 -1423 2045
rect -1457 2079 -1423 2113
rect -1457 2147 -1423 2181
rect -1457 2215 -1423 2249
rect -1457 2283 -1423 2317
rect -1457 2351 -1423 2385
rect -1457 2419 -1423 2453
rect -1457 2487 -1423 2521
rect -1457 2555 -1423 2589
rect -1457 2623 -1423 2657
rect -1457 2691 -1423 2725
rect -1457 2759 -1423 2793
rect -1457 2827 -1423 2861
rect -1457 2923 -1423 2957
rect -1389 -1457 -1355 -1423
rect -1389 2923 -1355 2957
rect -1321 -1457 -1287 -1423
rect -1321 2923 -1287 2957
rect -1253 -1457 -1219 -1423
rect -1253 2923 -1219 2957
rect -1185 -1457 -1151 -1423
rect -1185 2923 -1151 2957
rect -1117 -1457 -1083 -1423
rect -1117 2923 -1083 2957
rect -1049 -1457 -1015 -1423
rect -1049 2923 -1015 2957
rect -981 -1457 -947 -1423
rect -981 2923 -947 2957
rect -913 -1457 -879 -1423
rect -913 2923 -879 2957
rect -845 -1457 -811 -1423
rect -845 2923 -811 2957
rect -777 -1457 -743 -1423
rect -777 2923 -743 2957
rect -709 -1457 -675 -1423
rect -709 2923 -675 2957
rect -641 -1457 -607 -1423
rect -641 2923 -607 2957
rect -573 -1457 -539 -1423
rect -573 2923 -539 2957
rect -505 -1457 -471 -1423
rect -505 2923 -471 2957
rect -437 -1457 -403 -1423
rect -437 2923 -403 2957
rect -369 -1457 -335 -1423
rect -369 2923 -335 2957
rect -301 -1457 -267 -1423
rect -301 2923 -267 2957
rect -233 -1457 -199 -1423
rect -233 2923 -199 2957
rect -165 -1457 -131 -1423
rect -165 2923 -131 2957
rect -97 -1457 -63 -1423
rect -97 2923 -63 2957
rect -29 -1457 5 -1423
rect -29 2923 5 2957
rect 39 -1457 73 -1423
rect 39 2923 73 2957
rect 107 -1457 141 -1423
rect 107 2923 141 2957
rect 175 -1457 209 -1423
rect 175 2923 209 2957
rect 243 -1457 277 -1423
rect 243 2923 277 2957
rect 311 -1457 345 -1423
rect 311 2923 345 2957
rect 379 -1457 413 -1423
rect 379 2923 413 2957
rect 447 -1457 481 -1423
rect 447 2923 481 2957
rect 515 -1457 549 -1423
rect 515 2923 549 2957
rect 583 -1457 617 -1423
rect 583 2923 617 2957
rect 651 -1457 685 -1423
rect 651 2923 685 2957
rect 719 -1457 753 -1423
rect 719 2923 753 2957
rect 787 -1457 821 -1423
rect 787 2923 821 2957
rect 855 -1457 889 -1423
rect 855 2923 889 2957
rect 923 -1457 957 -1423
rect 923 2923 957 2957
rect 991 -1457 1025 -1423
rect 991 2923 1025 2957
rect 1059 -1457 1093 -1423
rect 1059 2923 1093 2957
rect 1127 -1457 1161 -1423
rect 1127 2923 1161 2957
rect 1195 -1457 1229 -1423
rect 1195 2923 1229 2957
rect 1263 -1457 1297 -1423
rect 1263 2923 1297 2957
rect 1331 -1457 1365 -1423
rect 1331 2923 1365 2957
rect 1399 -1457 1433 -1423
rect 1399 2923 1433 2957
rect 1467 -1457 1501 -1423
rect 1467 2923 1501 2957
rect 1523 -1457 1557 -1423
rect 1523 -1389 1557 -1355
rect 1523 -1321 1557 -1287
rect 1523 -1253 1557 -1219
rect 1523 -1185 1557 -1151
rect 1523 -1117 1557 -1083
rect 1523 -1049 1557 -1015
rect 1523 -981 1557 -947
rect 1523 -913 1557 -879
rect 1523 -845 1557 -811
rect 1523 -777 1557 -743
rect 1523 -709 1557 -675
rect 1523 -641 1557 -607
rect 1523 -573 1557 -539
rect 1523 -505 1557 -471
rect 1523 -437 1557 -403
rect 1523 -369 1557 -335
rect 1523 -301 1557 -267
rect 1523 -233 1557 -199
rect 1523 -165 1557 -131
rect 1523 -97 1557 -63
rect 1523 -29 1557 5
rect 1523 39 1557 73
rect 1523 107 1557 141
rect 1523 175 1557 209
rect 1523 243 1557 277
rect 1523 311 1557 345
rect 1523 379 1557 413
rect 1523 447 1557 481
rect 1523 515 1557 549
rect 1523 583 1557 617
rect 1523 651 1557 685
rect 1523 719 1557 753
rect 1523 787 1557 821
rect 1523 855 1557 889
rect 1523 923 1557 957
rect 1523 991 1557 1025
rect 1523 1059 1557 1093
rect 1523 1127 1557 1161
rect 1523 1195 1557 1229
rect 1523 1263 1557 1297
rect 1523 1331 1557 1365
rect 1523 1399 1557 1433
rect 1523 1467 1557 1501
rect 1523 1535 1557 1569
rect 1523 1603 1557 1637
rect 1523 1671 1557 1705
rect 1523 1739 1557 1773
rect 1523 1807 1557 1841
rect 1523 1875 1557 1909
rect 1523 1943 1557 1977
rect 1523 2011 1557 2045
rect 1523 2079 1557 2113
rect 1523 2147 1557 2181
rect 1523 2215 1557 2249
rect 1523 2283 1557 2317
rect 1523 2351 1557 2385
rect 1523 2419 1557 2453
rect 1523 2487 1557 2521
rect 1523 2555 1557 2589
rect 1523 2623 1557 2657
rect 1523 2691 1557 2725
rect 1523 2759 1557 2793
rect 1523 2827 1557 2861
rect 1523 2923 1557 2957
<< mvnsubdiff >>
rect -1050 -1050 1150 -950
rect -1050 2450 1150 2550
rect -1050 -950 -950 2450
rect 1050 -950 1150 2450
<< mvnsubdiffcont >>
rect -1017 -1017 -983 -983
rect -1017 -949 -983 -915
rect -1017 -881 -983 -847
rect -1017 -813 -983 -779
rect -1017 -745 -983 -711
rect -1017 -677 -983 -643
rect -1017 -609 -983 -575
rect -1017 -541 -983 -507
rect -1017 -473 -983 -439
rect -1017 -405 -983 -371
rect -1017 -337 -983 -303
rect -1017 -269 -983 -235
rect -1017 -201 -983 -167
rect -1017 -133 -983 -99
rect -1017 -65 -983 -31
rect -1017 3 -983 37
rect -1017 71 -983 105
rect -1017 139 -983 173
rect -1017 207 -983 241
rect -1017 275 -983 309
rect -1017 343 -983 377
rect -1017 411 -983 445
rect -1017 479 -983 513
rect -1017 547 -983 581
rect -1017 615 -983 649
rect -1017 683 -983 717
rect -1017 751 -983 785
rect -1017 819 -983 853
rect -1017 887 -983 921
rect -1017 955 -983 989
rect -1017 1023 -983 1057
rect -1017 1091 -983 1125
rect -1017 1159 -983 1193
rect -1017 1227 -983 1261
rect -1017 1295 -983 1329
rect -1017 1363 -983 1397
rect -1017 1431 -983 1465
rect -1017 1499 -983 1533
rect -1017 1567 -983 1601
rect -1017 1635 -983 1669
rect -1017 1703 -983 1737
rect -1017 1771 -983 1805
rect -1017 1839 -983 1873
rect -1017 1907 -983 1941
rect -1017 1975 -983 2009
rect -1017 2043 -983 2077
rect -1017 2111 -983 2145
rect -1017 2179 -983 2213
rect -1017 2247 -983 2281
rect -1017 2315 -983 2349
rect -1017 2383 -983 2417
rect -1017 2483 -983 2517
rect -949 -1017 -915 -983
rect -949 2483 -915 2517
rect -881 -1017 -847 -983
rect -881 2483 -847 2517
rect -813 -1017 -779 -983
rect -813 2483 -779 2517
rect -745 -1017 -711 -983
rect -745 2483 -711 2517
rect -677 -1017 -643 -983
rect -677 2483 -643 2517
rect -609 -1017 -575 -983
rect -609 2483 -575 2517
rect -541 -1017 -507 -983
rect -541 2483 -507 2517
rect -473 -1017 -439 -983
rect -473 2483 -439 2517
rect -405 -1017 -371 -983
rect -405 2483 -371 2517
rect -337 -1017 -303 -983
rect -337 2483 -303 2517
rect -269 -1017 -235 -983
rect -269 2483 -235 2517
rect -201 -1017 -167 -983
rect -201 2483 -167 2517
rect -133 -1017 -99 -983
rect -133 2483 -99 2517
rect -65 -1017 -31 -983
rect -65 2483 -31 2517
rect 3 -1017 37 -983
rect 3 2483 37 2517
rect 71 -1017 105 -983
rect 71 2483 105 2517
rect 139 -1017 173 -983
rect 139 2483 173 2517
rect 207 -1017 241 -983
rect 207 2483 241 2517
rect 275 -1017 309 -983
rect 275 2483 309 2517
rect 343 -1017 377 -983
rect 343 2483 377 2517
rect 411 -1017 445 -983
rect 411 2483 445 2517
rect 479 -1017 513 -983
rect 479 2483 513 2517
rect 547 -1017 581 -983
rect 547 2483 581 2517
rect 615 -1017 649 -983
rect 615 2483 649 2517
rect 683 -1017 717 -983
rect 683 2483 717 2517
rect 751 -1017 785 -983
rect 751 2483 785 2517
rect 819 -1017 853 -983
rect 819 2483 853 2517
rect 887 -1017 921 -983
rect 887 2483 921 2517
rect 955 -1017 989 -983
rect 955 2483 989 2517
rect 1023 -1017 1057 -983
rect 1023 2483 1057 2517
rect 1083 -1017 1117 -983
rect 1083 -949 1117 -915
rect 1083 -881 1117 -847
rect 1083 -813 1117 -779
rect 1083 -745 1117 -711
rect 1083 -677 1117 -643
rect 1083 -609 1117 -575
rect 1083 -541 1117 -507
rect 1083 -473 1117 -439
rect 1083 -405 1117 -371
rect 1083 -337 1117 -303
rect 1083 -269 1117 -235
rect 1083 -201 1117 -167
rect 1083 -133 1117 -99
rect 1083 -65 1117 -31
rect 1083 3 1117 37
rect 1083 71 1117 105
rect 1083 139 1117 173
rect 1083 207 1117 241
rect 1083 275 1117 309
rect 1083 343 1117 377
rect 1083 411 1117 445
rect 1083 479 1117 513
rect 1083 547 1117 581
rect 1083 615 1117 649
rect 1083 683 1117 717
rect 1083 751 1117 785
rect 1083 819 1117 853
rect 1083 887 1117 921
rect 1083 955 1117 989
rect 1083 1023 1117 1057
rect 1083 1091 1117 1125
rect 1083 1159 1117 1193
rect 1083 1227 1117 1261
rect 1083 1295 1117 1329
rect 1083 1363 1117 1397
rect 1083 1431 1117 1465
rect 1083 1499 1117 1533
rect 1083 1567 1117 1601
rect 1083 1635 1117 1669
rect 1083 1703 1117 1737
rect 1083 1771 1117 1805
rect 1083 1839 1117 1873
rect 1083 1907 1117 1941
rect 1083 1975 1117 2009
rect 1083 2043 1117 2077
rect 1083 2111 1117 2145
rect 1083 2179 1117 2213
rect 1083 2247 1117 2281
rect 1083 2315 1117 2349
rect 1083 2383 1117 2417
rect 1083 2483 1117 2517
<< locali >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
rect -1050 -1050 1150 -950
rect -1050 2450 1150 2550
rect -1050 -950 -950 2450
rect 1050 -950 1150 2450
rect -1500 -1500 1600 -1380
rect -1500 2880 1600 3000
rect -1500 -1380 -1380 2880
rect 1480 -1380 1600 2880
<< viali >>
rect -457 -457 -423 -423
rect -457 -385 -423 -351
rect -457 -313 -423 -279
rect -457 -241 -423 -207
rect -457 -169 -423 -135
rect -457 -97 -423 -63
rect -457 -25 -423 9
rect -457 47 -423 81
rect -457 119 -423 153
rect -457 191 -423 225
rect -457 263 -423 297
rect -457 335 -423 369
rect -457 407 -423 441
rect -457 479 -423 513
rect -457 551 -423 585
rect -457 623 -423 657
rect -457 695 -423 729
rect -457 767 -423 801
rect -457 839 -423 873
rect -457 911 -423 945
rect -457 983 -423 1017
rect -457 1055 -423 1089
rect -457 1127 -423 1161
rect -457 1199 -423 1233
rect -457 1271 -423 1305
rect -457 1343 -423 1377
rect -457 1415 -423 1449
rect -457 1487 -423 1521
rect -457 1559 -423 1593
rect -457 1631 -423 1665
rect -457 1703 -423 1737
rect -457 1775 -423 1809
rect -457 1847 -423 1881
rect -457 1923 -423 1957
rect -385 -457 -351 -423
rect -385 1923 -351 1957
rect -313 -457 -279 -423
rect -313 1923 -279 1957
rect -241 -457 -207 -423
rect -241 1923 -207 1957
rect -169 -457 -135 -423
rect -169 1923 -135 1957
rect -97 -457 -63 -423
rect -97 1923 -63 1957
rect -25 -457 9 -423
rect -25 1923 9 1957
rect 47 -457 81 -423
rect 47 1923 81 1957
rect 119 -457 153 -423
rect 119 1923 153 1957
rect 191 -457 225 -423
rect 191 1923 225 1957
rect 263 -457 297 -423
rect 263 1923 297 1957
rect 335 -457 369 -423
rect 335 1923 369 1957
rect 407 -457 441 -423
rect 407 1923 441 1957
rect 479 -457 513 -423
rect 479 1923 513 1957
rect 523 -457 557 -423
rect 523 -385 557 -351
rect 523 -313 557 -279
rect 523 -241 557 -207
rect 523 -169 557 -135
rect 523 -97 557 -63
rect 523 -25 557 9
rect 523 47 557 81
rect 523 119 557 153
rect 523 191 557 225
rect 523 263 557 297
rect 523 335 557 369
rect 523 407 557 441
rect 523 479 557 513
rect 523 551 557 585
rect 523 623 557 657
rect 523 695 557 729
rect 523 767 557 801
rect 523 839 557 873
rect 523 911 557 945
rect 523 983 557 1017
rect 523 1055 557 1089
rect 523 1127 557 1161
rect 523 1199 557 1233
rect 523 1271 557 1305
rect 523 1343 557 1377
rect 523 1415 557 1449
rect 523 1487 557 1521
rect 523 1559 557 1593
rect 523 1631 557 1665
rect 523 1703 557 1737
rect 523 1775 557 1809
rect 523 1847 557 1881
rect 523 1923 557 1957
rect -1017 -1017 -983 -983
rect -1017 -945 -983 -911
rect -1017 -873 -983 -839
rect -1017 -801 -983 -767
rect -1017 -729 -983 -695
rect -1017 -657 -983 -623
rect -1017 -585 -983 -551
rect -1017 -513 -983 -479
rect -1017 -441 -983 -407
rect -1017 -369 -983 -335
rect -1017 -297 -983 -263
rect -1017 -225 -983 -191
rect -1017 -153 -983 -119
rect -1017 -81 -983 -47
rect -1017 -9 -983 25
rect -1017 63 -983 97
rect -1017 135 -983 169
rect -1017 207 -983 241
rect -1017 279 -983 313
rect -1017 351 -983 385
rect -1017 423 -983 457
rect -1017 495 -983 529
rect -1017 567 -983 601
rect -1017 639 -983 673
rect -1017 711 -983 745
rect -1017 783 -983 817
rect -1017 855 -983 889
rect -1017 927 -983 961
rect -1017 999 -983 1033
rect -1017 1071 -983 1105
rect -1017 1143 -983 1177
rect -1017 1215 -983 1249
rect -1017 1287 -983 1321
rect -1017 1359 -983 1393
rect -1017 1431 -983 1465
rect -1017 1503 -983 1537
rect -1017 1575 -983 1609
rect -1017 1647 -983 1681
rect -1017 1719 -983 1753
rect -1017 1791 -983 1825
rect -1017 1863 -983 1897
rect -1017 1935 -983 1969
rect -1017 2007 -983 2041
rect -1017 2079 -983 2113
rect -1017 2151 -983 2185
rect -1017 2223 -983 2257
rect -1017 2295 -983 2329
rect -1017 2367 -983 2401
rect -1017 2439 -983 2473
rect -1017 2483 -983 2517
rect -945 -1017 -911 -983
rect -945 2483 -911 2517
rect -873 -1017 -839 -983
rect -873 2483 -839 2517
rect -801 -1017 -767 -983
rect -801 2483 -767 2517
rect -729 -1017 -695 -983
rect -729 2483 -695 2517
rect -657 -1017 -623 -983
rect -657 2483 -623 2517
rect -585 -1017 -551 -983
rect -585 2483 -551 2517
rect -513 -1017 -479 -983
rect -513 2483 -479 2517
rect -441 -1017 -407 -983
rect -441 2483 -407 2517
rect -369 -1017 -335 -983
rect -369 2483 -335 2517
rect -297 -1017 -263 -983
rect -297 2483 -263 2517
rect -225 -1017 -191 -983
rect -225 2483 -191 2517
rect -153 -1017 -119 -983
rect -153 2483 -119 2517
rect -81 -1017 -47 -983
rect -81 2483 -47 2517
rect -9 -1017 25 -983
rect -9 2483 25 2517
rect 63 -1017 97 -983
rect 63 2483 97 2517
rect 135 -1017 169 -983
rect 135 2483 169 2517
rect 207 -1017 241 -983
rect 207 2483 241 2517
rect 279 -1017 313 -983
rect 279 2483 313 2517
rect 351 -1017 385 -983
rect 351 2483 385 2517
rect 423 -1017 457 -983
rect 423 2483 457 2517
rect 495 -1017 529 -983
rect 495 2483 529 2517
rect 567 -1017 601 -983
rect 567 2483 601 2517
rect 639 -1017 673 -983
rect 639 2483 673 2517
rect 711 -1017 745 -983
rect 711 2483 745 2517
rect 783 -1017 817 -983
rect 783 2483 817 2517
rect 855 -1017 889 -983
rect 855 2483 889 2517
rect 927 -1017 961 -983
rect 927 2483 961 2517
rect 999 -1017 1033 -983
rect 999 2483 1033 2517
rect 1083 -1017 1117 -983
rect 1083 -945 1117 -911
rect 1083 -873 1117 -839
rect 1083 -801 1117 -767
rect 1083 -729 1117 -695
rect 1083 -657 1117 -623
rect 1083 -585 1117 -551
rect 1083 -513 1117 -479
rect 1083 -441 1117 -407
rect 1083 -369 1117 -335
rect 1083 -297 1117 -263
rect 1083 -225 1117 -191
rect 1083 -153 1117 -119
rect 1083 -81 1117 -47
rect 1083 -9 1117 25
rect 1083 63 1117 97
rect 1083 135 1117 169
rect 1083 207 1117 241
rect 1083 279 1117 313
rect 1083 351 1117 385
rect 1083 423 1117 457
rect 1083 495 1117 529
rect 1083 567 1117 601
rect 1083 639 1117 673
rect 1083 711 1117 745
rect 1083 783 1117 817
rect 1083 855 1117 889
rect 1083 927 1117 961
rect 1083 999 1117 1033
rect 1083 1071 1117 1105
rect 1083 1143 1117 1177
rect 1083 1215 1117 1249
rect 1083 1287 1117 1321
rect 1083 1359 1117 1393
rect 1083 1431 1117 1465
rect 1083 1503 1117 1537
rect 1083 1575 1117 1609
rect 1083 1647 1117 1681
rect 1083 1719 1117 1753
rect 1083 1791 1117 1825
rect 1083 1863 1117 1897
rect 1083 1935 1117 1969
rect 1083 2007 1117 2041
rect 1083 2079 1117 2113
rect 1083 2151 1117 2185
rect 1083 2223 1117 2257
rect 1083 2295 1117 2329
rect 1083 2367 1117 2401
rect 1083 2439 1117 2473
rect 1083 2483 1117 2517
rect -1457 -1457 -1423 -1423
rect -1457 -1385 -1423 -1351
rect -1457 -1313 -1423 -1279
rect -1457 -1241 -1423 -1207
rect -1457 -1169 -1423 -1135
rect -1457 -1097 -1423 -1063
rect -1457 -1025 -1423 -991
rect -1457 -953 -1423 -919
rect -1457 -881 -1423 -847
rect -1457 -809 -1423 -775
rect -1457 -737 -1423 -703
rect -1457 -665 -1423 -631
rect -1457 -593 -1423 -559
rect -1457 -521 -1423 -487
rect -1457 -449 -1423 -415
rect -1457 -377 -1423 -343
rect -1457 -305 -1423 -271
rect -1457 -233 -1423 -199
rect -1457 -161 -1423 -127
rect -1457 -89 -1423 -55
rect -1457 -17 -1423 17
rect -1457 55 -1423 89
rect -1457 127 -1423 161
rect -1457 199 -1423 233
rect -1457 271 -1423 305
rect -1457 343 -1423 377
rect -1457 415 -1423 449
rect -1457 487 -1423 521
rect -1457 559 -1423 593
rect -1457 631 -1423 665
rect -1457 703 -1423 737
rect -1457 775 -1423 809
rect -1457 847 -1423 881
rect -1457 919 -1423 953
rect -1457 991 -1423 1025
rect -1457 1063 -1423 1097
rect -1457 1135 -1423 1169
rect -1457 1207 -1423 1241
rect -1457 1279 -1423 1313
rect -1457 1351 -1423 1385
rect -1457 1423 -1423 1457
rect -1457 1495 -1423 1529
rect -1457 1567 -1423 1601
rect -1457 1639 -1423 1673
rect -1457 1711 -1423 1745
rect -1457 1783 -1423 1817
rect -1457 1855 -1423 1889
rect -1457 1927 -1423 1961
rect -1457 1999 -1423 2033
rect -1457 2071 -1423 2105
rect -1457 2143 -1423 2177
rect -1457 2215 -1423 2249
rect -1457 2287 -1423 2321
rect -1457 2359 -1423 2393
rect -1457 2431 -1423 2465
rect -1457 2503 -1423 2537
rect -1457 2575 -1423 2609
rect -1457 2647 -1423 2681
rect -1457 2719 -1423 2753
rect -1457 2791 -1423 2825
rect -1457 2863 -1423 2897
rect -1457 2923 -1423 2957
rect -1385 -1457 -1351 -1423
rect -1385 2923 -1351 2957
rect -1313 -1457 -1279 -1423
rect -1313 2923 -1279 2957
rect -1241 -1457 -1207 -1423
rect -1241 2923 -1207 2957
rect -1169 -1457 -1135 -1423
rect -1169 2923 -1135 2957
rect -1097 -1457 -1063 -1423
rect -1097 2923 -1063 2957
rect -1025 -1457 -991 -1423
rect -1025 2923 -991 2957
rect -953 -1457 -919 -1423
rect -953 2923 -919 2957
rect -881 -1457 -847 -1423
rect -881 2923 -847 2957
rect -809 -1457 -775 -1423
rect -809 2923 -775 2957
rect -737 -1457 -703 -1423
rect -737 2923 -703 2957
rect -665 -1457 -631 -1423
rect -665 2923 -631 2957
rect -593 -1457 -559 -1423
rect -593 2923 -559 2957
rect -521 -1457 -487 -1423
rect -521 2923 -487 2957
rect -449 -1457 -415 -1423
rect -449 2923 -415 2957
rect -377 -1457 -343 -1423
rect -377 2923 -343 2957
rect -305 -1457 -271 -1423
rect -305 2923 -271 2957
rect -233 -1457 -199 -1423
rect -233 2923 -199 2957
rect -161 -1457 -127 -1423
rect -161 2923 -127 2957
rect -89 -1457 -55 -1423
rect -89 2923 -55 2957
rect -17 -1457 17 -1423
rect -17 2923 17 2957
rect 55 -1457 89 -1423
rect 55 2923 89 2957
rect 127 -1457 161 -1423
rect 127 2923 161 2957
rect 199 -1457 233 -1423
rect 199 2923 233 2957
rect 271 -1457 305 -1423
rect 271 2923 305 2957
rect 343 -1457 377 -1423
rect 343 2923 377 2957
rect 415 -1457 449 -1423
rect 415 2923 449 2957
rect 487 -1457 521 -1423
rect 487 2923 521 2957
rect 559 -1457 593 -1423
rect 559 2923 593 2957
rect 631 -1457 665 -1423
rect 631 2923 665 2957
rect 703 -1457 737 -1423
rect 703 2923 737 2957
rect 775 -1457 809 -1423
rect 775 2923 809 2957
rect 847 -1457 881 -1423
rect 847 2923 881 2957
rect 919 -1457 953 -1423
rect 919 2923 953 2957
rect 991 -1457 1025 -1423
rect 991 2923 1025 2957
rect 1063 -1457 1097 -1423
rect 1063 2923 1097 2957
rect 1135 -1457 1169 -1423
rect 1135 2923 1169 2957
rect 1207 -1457 1241 -1423
rect 1207 2923 1241 2957
rect 1279 -1457 1313 -1423
rect 1279 2923 1313 2957
rect 1351 -1457 1385 -1423
rect 1351 2923 1385 2957
rect 1423 -1457 1457 -1423
rect 1423 2923 1457 2957
rect 1523 -1457 1557 -1423
rect 1523 -1385 1557 -1351
rect 1523 -1313 1557 -1279
rect 1523 -1241 1557 -1207
rect 1523 -1169 1557 -1135
rect 1523 -1097 1557 -1063
rect 1523 -1025 1557 -991
rect 1523 -953 1557 -919
rect 1523 -881 1557 -847
rect 1523 -809 1557 -775
rect 1523 -737 1557 -703
rect 1523 -665 1557 -631
rect 1523 -593 1557 -559
rect 1523 -521 1557 -487
rect 1523 -449 1557 -415
rect 1523 -377 1557 -343
rect 1523 -305 1557 -271
rect 1523 -233 1557 -199
rect 1523 -161 1557 -127
rect 1523 -89 1557 -55
rect 1523 -17 1557 17
rect 1523 55 1557 89
rect 1523 127 1557 161
rect 1523 199 1557 233
rect 1523 271 1557 305
rect 1523 343 1557 377
rect 1523 415 1557 449
rect 1523 487 1557 521
rect 1523 559 1557 593
rect 1523 631 1557 665
rect 1523 703 1557 737
rect 1523 775 1557 809
rect 1523 847 1557 881
rect 1523 919 1557 953
rect 1523 991 1557 1025
rect 1523 1063 1557 1097
rect 1523 1135 1557 1169
rect 1523 1207 1557 1241
rect 1523 1279 1557 1313
rect 1523 1351 1557 1385
rect 1523 1423 1557 1457
rect 1523 1495 1557 1529
rect 1523 1567 1557 1601
rect 1523 1639 1557 1673
rect 1523 1711 1557 1745
rect 1523 1783 1557 1817
rect 1523 1855 1557 1889
rect 1523 1927 1557 1961
rect 1523 1999 1557 2033
rect 1523 2071 1557 2105
rect 1523 2143 1557 2177
rect 1523 2215 1557 2249
rect 1523 2287 1557 2321
rect 1523 2359 1557 2393
rect 1523 2431 1557 2465
rect 1523 2503 1557 2537
rect 1523 2575 1557 2609
rect 1523 2647 1557 2681
rect 1523 2719 1557 2753
rect 1523 2791 1557 2825
rect 1523 2863 1557 2897
rect 1523 2923 1557 2957
<< metal1 >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
rect -1050 -1050 1150 -950
rect -1050 2450 1150 2550
rect -1050 -950 -950 2450
rect 1050 -950 1150 2450
rect -1500 -1500 1600 -1380
rect -1500 2880 1600 3000
rect -1500 -1380 -1380 2880
rect 1480 -1380 1600 2880
<< end >>
