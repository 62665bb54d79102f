Test record for himara.measure: a clock and two data bits, written by wrdata in both layouts
* Made by running, in this folder:  ngspice -b record.sp
* clk: 0.2 ns edges, crossing 0.6 V rising at 0.5, 2.5, 4.5, 6.5, 8.5 ns and falling at 1.5, 3.5,
* 5.5, 7.5, 9.5 ns. The 2-bit code (d1 d0) changes 1.0 ns after each rise:
*   before 1.0 ns: 1; 1.0 - 3.0: 2; 3.0 - 5.0: 3; 5.0 - 7.0: 0; 7.0 - 9.0: 2; after 9.0: 1
* so read at the rises it is 1 2 3 0 2, and at the falls 2 3 0 2 1.
vclk clk 0 pulse(0 1.2 0.4n 0.2n 0.2n 0.8n 2n)
rclk clk 0 1k
vd1 d1 0 pwl(0 0 1.0n 0 1.1n 1.2 5.0n 1.2 5.1n 0 7.0n 0 7.1n 1.2 9.0n 1.2 9.1n 0)
rd1 d1 0 1k
vd0 d0 0 pwl(0 1.2 1.0n 1.2 1.1n 0 3.0n 0 3.1n 1.2 5.0n 1.2 5.1n 0 9.0n 0 9.1n 1.2)
rd0 d0 0 1k
.control
set num_threads = 1
tran 0.1n 10n
wrdata record_pairs.txt clk d1 d0
set wr_singlescale
set wr_vecnames
wrdata record_single.txt clk d1 d0
.endc
.end
