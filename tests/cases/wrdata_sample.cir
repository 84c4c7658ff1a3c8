wrdata sample for the reader tests: OUT frames of 5, 5, 30 and 20 us (M = 0.5)
vsrc src 0 pwl(0 0 2u 0 2.05u 1.2 4.5u 1.2
+ 4.55u 0 7u 0 7.05u 1.2 9.5u 1.2
+ 9.55u 0 12u 0 12.05u 1.2 27u 1.2
+ 27.05u 0 42u 0 42.05u 1.2 52u 1.2
+ 52.05u 0 62u 0 62.05u 1.2 64.5u 1.2
+ 64.55u 0 67u 0 67.05u 1.2 69.5u 1.2
+ 69.55u 0 72u 0 72.05u 1.2 87u 1.2
+ 87.05u 0 102u 0 102.05u 1.2 112u 1.2
+ 112.05u 0 122u 0 122.05u 1.2 124.5u 1.2
+ 124.55u 0 127u 0 127.05u 1.2 129.5u 1.2
+ 129.55u 0 132u 0 132.05u 1.2 147u 1.2
+ 147.05u 0 162u 0 162.05u 1.2 172u 1.2
+ 172.05u 0)
rout src out 10k
cout out 0 1p
.control
tran 2u 170u
wrdata wrdata_sample.dat v(out) v(src)
.endc
.end
