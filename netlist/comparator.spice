* COMPARATOR
.subckt comparator topp topn sh sh_b cn cn_b clk ibias outp outn avdd avss
xpreamp topp topn sh sh_b cn cn_b pa_p pa_n ibias nbias avdd avss preamp
xisolation pa_p pa_n la_p la_n nbias avdd avss isolation_stage
xlatch clk la_p la_n outp outn avdd avss strongarm_latch
.ends comparator
