d_cosim known-answer test

* Reference clock, 25 MHz with 0.5 ns edges
vclock clock 0 pulse(0 1.2 20n 0.5n 0.5n 19.5n 40n)

* Release reset while the clock is high, then pulse it low between edges
vreset reset_n 0 pwl(0 0 70n 0 70.5n 1.2 702n 1.2 702.5n 0 706n 0 706.5n 1.2)

* Move data just after and just before falling edges
vdata data 0 pwl(0 0 120.3n 0 120.4n 1.2 199.9n 1.2 200n 0 240.3n 0 240.4n 1.2
+ 279.9n 1.2 280n 0 400.3n 0 400.4n 1.2 439.9n 1.2 440n 0 479.9n 0 480n 1.2 560.3n 1.2 560.4n 0)

* Step the two-bit select through every value
vselect1 select1 0 pwl(0 0 350n 0 350.1n 1.2 800n 1.2 800.1n 0)
vselect0 select0 0 pwl(0 0 150n 0 150.1n 1.2 350n 1.2 350.1n 0 550n 0 550.1n 1.2 800n 1.2 800.1n 0)

* Bridge to the Verilog model
ainputs [clock reset_n data select1 select0] [clock_d reset_n_d data_d select1_d select0_d] sense
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

adut [clock_d reset_n_d data_d select1_d select0_d]
+ [count3_d count2_d count1_d count0_d shift3_d shift2_d shift1_d shift0_d echo1_d echo0_d] known_answer
.model known_answer d_cosim(simulation="ivlng" sim_args=["known_answer.vvp"] delay=10p)

aoutputs [count3_d count2_d count1_d count0_d shift3_d shift2_d shift1_d shift0_d echo1_d echo0_d]
+ [count3 count2 count1 count0 shift3 shift2 shift1 shift0 echo1 echo0] drive
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 0.05n 900n 0 0.05n
wrdata known_answer.txt v(clock) v(reset_n) v(data) v(select1) v(select0)
+ v(count3) v(count2) v(count1) v(count0) v(shift3) v(shift2) v(shift1) v(shift0) v(echo1) v(echo0)
.endc

.end
