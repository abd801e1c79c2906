magic
tech sky130A
magscale 1 2
timestamp 0
<< mvnmos >>
rect 0 0 100 1500
<< mvpsubdiff >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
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
<< locali >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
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
<< metal1 >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
<< end >>
