magic
tech ihp-sg13g2
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -2048 -1650 5216 2834
rect -2000 -2044 5168 -1650
<< nwell >>
rect -48 350 3216 834
<< nmos >>
rect 131 96 157 244
rect 323 96 349 244
rect 515 96 541 244
rect 707 96 733 244
rect 899 96 925 244
rect 1187 96 1213 244
rect 1379 96 1405 244
rect 1571 96 1597 244
rect 1859 96 1885 244
rect 2147 96 2173 244
rect 2531 96 2557 244
rect 2819 96 2845 244
rect 3011 96 3037 244
<< pmos >>
rect 131 436 157 660
rect 323 436 349 660
rect 515 436 541 660
rect 707 436 733 660
rect 899 436 925 660
rect 1187 436 1213 660
rect 1379 436 1405 660
rect 1571 436 1597 660
rect 1859 436 1885 660
rect 2147 436 2173 660
rect 2531 436 2557 660
rect 2819 436 2845 660
rect 3011 436 3037 660
<< ndiff >>
rect 21 188 131 244
rect 21 156 35 188
rect 67 156 131 188
rect 21 96 131 156
rect 157 188 323 244
rect 157 156 224 188
rect 256 156 323 188
rect 157 96 323 156
rect 349 188 515 244
rect 349 156 416 188
rect 448 156 515 188
rect 349 96 515 156
rect 541 188 707 244
rect 541 156 608 188
rect 640 156 707 188
rect 541 96 707 156
rect 733 96 899 244
rect 925 188 1035 244
rect 925 156 989 188
rect 1021 156 1035 188
rect 925 96 1035 156
rect 1077 188 1187 244
rect 1077 156 1091 188
rect 1123 156 1187 188
rect 1077 96 1187 156
rect 1213 188 1379 244
rect 1213 156 1280 188
rect 1312 156 1379 188
rect 1213 96 1379 156
rect 1405 188 1571 244
rect 1405 156 1472 188
rect 1504 156 1571 188
rect 1405 96 1571 156
rect 1597 188 1707 244
rect 1597 156 1661 188
rect 1693 156 1707 188
rect 1597 96 1707 156
rect 1749 188 1859 244
rect 1749 156 1763 188
rect 1795 156 1859 188
rect 1749 96 1859 156
rect 1885 188 1995 244
rect 1885 156 1949 188
rect 1981 156 1995 188
rect 1885 96 1995 156
rect 2037 188 2147 244
rect 2037 156 2051 188
rect 2083 156 2147 188
rect 2037 96 2147 156
rect 2173 188 2283 244
rect 2173 156 2237 188
rect 2269 156 2283 188
rect 2173 96 2283 156
rect 2421 188 2531 244
rect 2421 156 2435 188
rect 2467 156 2531 188
rect 2421 96 2531 156
rect 2557 188 2667 244
rect 2557 156 2621 188
rect 2653 156 2667 188
rect 2557 96 2667 156
rect 2709 188 2819 244
rect 2709 156 2723 188
rect 2755 156 2819 188
rect 2709 96 2819 156
rect 2845 188 3011 244
rect 2845 156 2912 188
rect 2944 156 3011 188
rect 2845 96 3011 156
rect 3037 188 3147 244
rect 3037 156 3101 188
rect 3133 156 3147 188
rect 3037 96 3147 156
<< pdiff >>
rect 21 596 131 660
rect 21 564 35 596
rect 67 564 131 596
rect 21 436 131 564
rect 157 436 323 660
rect 349 596 515 660
rect 349 564 416 596
rect 448 564 515 596
rect 349 436 515 564
rect 541 596 707 660
rect 541 564 608 596
rect 640 564 707 596
rect 541 436 707 564
rect 733 596 899 660
rect 733 564 800 596
rect 832 564 899 596
rect 733 528 899 564
rect 733 496 800 528
rect 832 496 899 528
rect 733 436 899 496
rect 925 596 1187 660
rect 925 564 992 596
rect 1024 564 1187 596
rect 925 528 1187 564
rect 925 496 992 528
rect 1024 496 1187 528
rect 925 436 1187 496
rect 1213 596 1379 660
rect 1213 564 1280 596
rect 1312 564 1379 596
rect 1213 528 1379 564
rect 1213 496 1280 528
rect 1312 496 1379 528
rect 1213 436 1379 496
rect 1405 436 1571 660
rect 1597 596 1859 660
rect 1597 564 1664 596
rect 1696 564 1859 596
rect 1597 436 1859 564
rect 1885 528 1995 660
rect 1885 496 1949 528
rect 1981 496 1995 528
rect 1885 436 1995 496
rect 2037 596 2147 660
rect 2037 564 2051 596
rect 2083 564 2147 596
rect 2037 436 2147 564
rect 2173 596 2283 660
rect 2173 564 2237 596
rect 2269 564 2283 596
rect 2173 436 2283 564
rect 2421 596 2531 660
rect 2421 564 2435 596
rect 2467 564 2531 596
rect 2421 528 2531 564
rect 2421 496 2435 528
rect 2467 496 2531 528
rect 2421 436 2531 496
rect 2557 528 2819 660
rect 2557 496 2624 528
rect 2656 496 2819 528
rect 2557 436 2819 496
rect 2845 596 3011 660
rect 2845 564 2912 596
rect 2944 564 3011 596
rect 2845 436 3011 564
rect 3037 596 3147 660
rect 3037 564 3101 596
rect 3133 564 3147 596
rect 3037 528 3147 564
rect 3037 496 3101 528
rect 3133 496 3147 528
rect 3037 436 3147 496
<< ndiffc >>
rect 35 156 67 188
rect 224 156 256 188
rect 416 156 448 188
rect 608 156 640 188
rect 989 156 1021 188
rect 1091 156 1123 188
rect 1280 156 1312 188
rect 1472 156 1504 188
rect 1661 156 1693 188
rect 1763 156 1795 188
rect 1949 156 1981 188
rect 2051 156 2083 188
rect 2237 156 2269 188
rect 2435 156 2467 188
rect 2621 156 2653 188
rect 2723 156 2755 188
rect 2912 156 2944 188
rect 3101 156 3133 188
<< pdiffc >>
rect 35 564 67 596
rect 416 564 448 596
rect 608 564 640 596
rect 800 564 832 596
rect 800 496 832 528
rect 992 564 1024 596
rect 992 496 1024 528
rect 1280 564 1312 596
rect 1280 496 1312 528
rect 1664 564 1696 596
rect 1949 496 1981 528
rect 2051 564 2083 596
rect 2237 564 2269 596
rect 2435 564 2467 596
rect 2435 496 2467 528
rect 2624 496 2656 528
rect 2912 564 2944 596
rect 3101 564 3133 596
rect 3101 496 3133 528
<< psubdiff >>
rect 0 16 3168 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3168 16
rect 0 -30 3168 -16
<< nsubdiff >>
rect 0 772 3168 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3168 772
rect 0 726 3168 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
<< poly >>
rect 131 660 157 696
rect 323 660 349 696
rect 515 660 541 696
rect 707 660 733 696
rect 899 660 925 696
rect 1187 660 1213 696
rect 1379 660 1405 696
rect 1571 660 1597 696
rect 1859 660 1885 696
rect 2147 660 2173 696
rect 2531 660 2557 696
rect 2819 660 2845 696
rect 3011 660 3037 696
rect 2322 528 2382 542
rect 2322 496 2336 528
rect 2368 496 2382 528
rect 2322 482 2382 496
rect 131 389 157 436
rect 323 406 349 436
rect 210 392 270 406
rect 210 389 224 392
rect 131 363 224 389
rect 131 244 157 363
rect 210 360 224 363
rect 256 360 270 392
rect 210 346 270 360
rect 306 392 366 406
rect 306 360 320 392
rect 352 360 366 392
rect 306 346 366 360
rect 323 244 349 346
rect 515 321 541 436
rect 707 406 733 436
rect 899 406 925 436
rect 690 392 750 406
rect 690 360 704 392
rect 736 360 750 392
rect 690 346 750 360
rect 882 392 942 406
rect 882 360 896 392
rect 928 360 942 392
rect 882 346 942 360
rect 978 392 1038 406
rect 978 360 992 392
rect 1024 389 1038 392
rect 1187 389 1213 436
rect 1024 363 1213 389
rect 1024 360 1038 363
rect 978 346 1038 360
rect 594 324 654 338
rect 594 321 608 324
rect 515 295 608 321
rect 515 244 541 295
rect 594 292 608 295
rect 640 292 654 324
rect 594 278 654 292
rect 707 244 733 346
rect 899 244 925 346
rect 1187 244 1213 363
rect 1379 338 1405 436
rect 1458 392 1518 406
rect 1458 360 1472 392
rect 1504 389 1518 392
rect 1571 389 1597 436
rect 1504 363 1597 389
rect 1504 360 1518 363
rect 1458 346 1518 360
rect 1362 324 1422 338
rect 1362 292 1376 324
rect 1408 292 1422 324
rect 1362 278 1422 292
rect 1379 244 1405 278
rect 1571 244 1597 363
rect 1859 321 1885 436
rect 2147 321 2173 436
rect 2339 389 2365 482
rect 2531 389 2557 436
rect 2339 363 2557 389
rect 2226 324 2286 338
rect 2226 321 2240 324
rect 1859 295 2240 321
rect 1859 244 1885 295
rect 2147 244 2173 295
rect 2226 292 2240 295
rect 2272 292 2286 324
rect 2226 278 2286 292
rect 2531 244 2557 363
rect 2819 389 2845 436
rect 2898 392 2958 406
rect 2898 389 2912 392
rect 2819 363 2912 389
rect 2610 324 2670 338
rect 2610 292 2624 324
rect 2656 321 2670 324
rect 2819 321 2845 363
rect 2898 360 2912 363
rect 2944 360 2958 392
rect 2898 346 2958 360
rect 3011 338 3037 436
rect 2656 295 2845 321
rect 2656 292 2670 295
rect 2610 278 2670 292
rect 2819 244 2845 295
rect 2994 324 3054 338
rect 2994 292 3008 324
rect 3040 292 3054 324
rect 2994 278 3054 292
rect 3011 244 3037 278
rect 131 60 157 96
rect 323 60 349 96
rect 515 60 541 96
rect 707 60 733 96
rect 899 60 925 96
rect 1187 60 1213 96
rect 1379 60 1405 96
rect 1571 60 1597 96
rect 1859 60 1885 96
rect 2147 60 2173 96
rect 2531 60 2557 96
rect 2819 60 2845 96
rect 3011 60 3037 96
<< polycont >>
rect 2336 496 2368 528
rect 224 360 256 392
rect 320 360 352 392
rect 704 360 736 392
rect 896 360 928 392
rect 992 360 1024 392
rect 608 292 640 324
rect 1472 360 1504 392
rect 1376 292 1408 324
rect 2240 292 2272 324
rect 2624 292 2656 324
rect 2912 360 2944 392
rect 3008 292 3040 324
<< metal1 >>
rect 0 772 3168 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3168 772
rect 0 712 3168 740
rect 32 596 64 712
rect 704 596 736 712
rect 25 564 35 596
rect 67 564 77 596
rect 128 564 416 596
rect 448 564 458 596
rect 598 564 608 596
rect 640 564 736 596
rect 790 564 800 596
rect 832 564 842 596
rect 982 564 992 596
rect 1024 564 1034 596
rect 128 528 160 564
rect 800 528 832 564
rect 992 528 1024 564
rect 1184 528 1216 712
rect 1280 596 1408 664
rect 1270 564 1280 596
rect 1312 564 1408 596
rect 1472 596 1504 712
rect 2144 632 2848 664
rect 2144 596 2176 632
rect 1472 564 1664 596
rect 1696 564 1706 596
rect 1856 564 2051 596
rect 2083 564 2176 596
rect 2227 564 2237 596
rect 2269 564 2435 596
rect 2467 564 2752 596
rect 1280 528 1312 564
rect 1856 528 1888 564
rect 2432 528 2464 564
rect 32 496 160 528
rect 32 324 64 496
rect 224 460 352 528
rect 416 496 736 528
rect 790 496 800 528
rect 832 496 928 528
rect 982 496 992 528
rect 1024 496 1216 528
rect 1270 496 1280 528
rect 1312 496 1322 528
rect 1376 496 1888 528
rect 1939 496 1949 528
rect 1981 496 2336 528
rect 2368 496 2378 528
rect 2425 496 2435 528
rect 2467 496 2477 528
rect 2614 496 2624 528
rect 2656 496 2666 528
rect 416 460 448 496
rect 224 428 448 460
rect 704 460 736 496
rect 896 460 928 496
rect 1280 460 1312 496
rect 704 428 832 460
rect 896 428 1024 460
rect 224 392 256 428
rect 800 392 832 428
rect 992 392 1024 428
rect 1184 428 1312 460
rect 214 360 224 392
rect 256 360 266 392
rect 310 360 320 392
rect 352 360 704 392
rect 736 360 746 392
rect 800 360 896 392
rect 928 360 938 392
rect 982 360 992 392
rect 1024 360 1034 392
rect 32 292 160 324
rect 320 292 448 360
rect 992 324 1024 360
rect 1184 324 1216 428
rect 1376 392 1408 496
rect 1952 460 1984 496
rect 1760 428 1984 460
rect 598 292 608 324
rect 640 292 1024 324
rect 128 188 160 292
rect 320 224 928 256
rect 320 188 352 224
rect 25 156 35 188
rect 67 156 77 188
rect 128 156 224 188
rect 256 156 352 188
rect 406 156 416 188
rect 448 156 458 188
rect 598 156 608 188
rect 640 156 736 188
rect 32 120 64 156
rect 416 120 448 156
rect 32 88 448 120
rect 704 44 736 156
rect 896 120 928 224
rect 992 188 1024 292
rect 1088 292 1216 324
rect 1280 360 1472 392
rect 1504 360 1514 392
rect 1088 188 1120 292
rect 1280 256 1312 360
rect 1760 324 1792 428
rect 2240 324 2368 392
rect 1366 292 1376 324
rect 1408 292 1792 324
rect 2230 292 2240 324
rect 2272 292 2368 324
rect 1184 224 1312 256
rect 1376 224 1696 256
rect 979 156 989 188
rect 1021 156 1031 188
rect 1081 156 1091 188
rect 1123 156 1133 188
rect 1184 120 1216 224
rect 1376 188 1408 224
rect 1664 188 1696 224
rect 1760 188 1792 292
rect 2432 188 2464 496
rect 2624 392 2656 496
rect 2528 360 2656 392
rect 1270 156 1280 188
rect 1312 156 1408 188
rect 1462 156 1472 188
rect 1504 156 1514 188
rect 1651 156 1661 188
rect 1693 156 1703 188
rect 1753 156 1763 188
rect 1795 156 1805 188
rect 1939 156 1949 188
rect 1981 156 1991 188
rect 2041 156 2051 188
rect 2083 156 2093 188
rect 2227 156 2237 188
rect 2269 156 2435 188
rect 2467 156 2477 188
rect 896 88 1216 120
rect 1472 44 1504 156
rect 1952 44 1984 156
rect 2048 120 2080 156
rect 2528 120 2560 360
rect 2720 324 2752 564
rect 2816 528 2848 632
rect 2912 596 2944 712
rect 2902 564 2912 596
rect 2944 564 2954 596
rect 3091 564 3101 596
rect 3133 564 3143 596
rect 3104 528 3136 564
rect 2816 496 2944 528
rect 3091 496 3101 528
rect 3133 496 3143 528
rect 2912 392 2944 496
rect 3104 460 3136 496
rect 2902 360 2912 392
rect 2944 360 2954 392
rect 3008 360 3136 460
rect 2614 292 2624 324
rect 2656 292 2666 324
rect 2720 292 3008 324
rect 3040 292 3050 324
rect 2624 188 2656 292
rect 3104 188 3136 360
rect 2611 156 2621 188
rect 2653 156 2663 188
rect 2713 156 2723 188
rect 2755 156 2765 188
rect 2816 156 2912 188
rect 2944 156 2954 188
rect 3091 156 3101 188
rect 3133 156 3143 188
rect 2720 120 2752 156
rect 2048 88 2752 120
rect 2816 44 2848 156
rect 0 16 3168 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3168 16
rect 0 -44 3168 -16
<< labels >>
rlabel metal1 224 428 352 528 0 A
port 1 nsew signal input
rlabel metal1 320 292 448 392 0 B
port 2 nsew signal input
rlabel metal1 2240 292 2368 392 0 CIN
port 3 nsew signal input
rlabel metal1 3008 360 3136 460 0 SUM
port 4 nsew signal output
rlabel metal1 1280 564 1408 664 0 COUT
port 5 nsew signal output
rlabel metal1 0 712 3168 800 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 3168 44 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD -14 -36 3182 36 -14 352 3182 720
string FIXED_BBOX 0 0 3168 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
