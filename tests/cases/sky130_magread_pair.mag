magic
tech sky130A
magscale 1 2
timestamp 1797725346
<< mvnmos >>
rect 50 115 150 245
rect 206 115 306 245
<< mvpmos >>
rect 50 390 150 730
rect 206 390 306 730
<< mvndiff >>
rect -7 233 50 245
rect -7 127 5 233
rect 39 127 50 233
rect -7 115 50 127
rect 150 233 206 245
rect 150 127 161 233
rect 195 127 206 233
rect 150 115 206 127
rect 306 233 363 245
rect 306 127 317 233
rect 351 127 363 233
rect 387 197 445 209
rect 387 163 399 197
rect 433 163 445 197
rect 387 151 445 163
rect 306 115 363 127
<< mvpdiff >>
rect -7 718 50 730
rect -7 402 5 718
rect 39 402 50 718
rect -7 390 50 402
rect 150 718 206 730
rect 150 402 161 718
rect 195 402 206 718
rect 150 390 206 402
rect 306 718 363 730
rect 306 402 317 718
rect 351 402 363 718
rect 306 390 363 402
<< mvndiffc >>
rect 5 127 39 233
rect 161 127 195 233
rect 317 127 351 233
rect 399 163 433 197
<< mvpdiffc >>
rect 5 402 39 718
rect 161 402 195 718
rect 317 402 351 718
<< poly >>
rect 50 730 150 756
rect 206 730 306 756
rect 50 377 150 390
rect 50 343 83 377
rect 117 364 150 377
rect 206 364 306 390
rect 117 343 306 364
rect 50 334 306 343
rect 73 327 127 334
rect 50 245 150 271
rect 206 245 306 271
rect 50 89 150 115
rect 206 89 306 115
<< polycont >>
rect 83 343 117 377
<< locali >>
rect 5 768 351 802
rect 5 718 39 768
rect 161 718 195 734
rect 5 386 39 402
rect 83 377 117 411
rect 161 386 195 402
rect 317 718 351 768
rect 399 577 433 593
rect 399 527 433 543
rect 317 386 351 402
rect 83 327 117 343
rect 5 233 39 249
rect 5 111 39 127
rect 161 233 195 249
rect 161 111 195 127
rect 317 233 351 249
rect 399 197 433 213
rect 399 147 433 163
rect 317 111 351 127
<< viali >>
rect 399 543 433 577
<< metal1 >>
rect 387 577 445 589
rect 387 543 399 577
rect 433 543 445 577
rect 387 531 445 543
rect 0 -48 480 48
<< labels >>
rlabel metal1 0 -48 480 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel locali 83 343 117 411 0 A
port 1 nsew signal input
rlabel mvnmos 100 180 100 180 0 ma
rlabel space s 256 180 256 180 0 mb
rlabel mvpdiffc 178 560 178 560 0 mp
rlabel polycont 100 360 100 360 0 gc
rlabel comment s 416 180 416 180 0 nc
rlabel viali 416 560 416 560 0 cc
rlabel space 416 720 416 720 0 p
<< properties >>
string FIXED_BBOX 0 0 480 814
<< end >>
