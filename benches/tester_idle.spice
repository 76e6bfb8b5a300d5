* Tester and calibration pins held low for normal conversion, each through its own 50 ohm.
vtester tester_s 0 0
rtest_mode tester_s test_mode 50
rtc7 tester_s tc7 50
rtc6 tester_s tc6 50
rtc5 tester_s tc5 50
rtc4 tester_s tc4 50
rtc3 tester_s tc3 50
rtc2 tester_s tc2 50
rtc1 tester_s tc1 50
rtc0 tester_s tc0 50
rcal_we tester_s cal_we 50
rca3 tester_s ca3 50
rca2 tester_s ca2 50
rca1 tester_s ca1 50
rca0 tester_s ca0 50
rcw11 tester_s cw11 50
rcw10 tester_s cw10 50
rcw9 tester_s cw9 50
rcw8 tester_s cw8 50
rcw7 tester_s cw7 50
rcw6 tester_s cw6 50
rcw5 tester_s cw5 50
rcw4 tester_s cw4 50
rcw3 tester_s cw3 50
rcw2 tester_s cw2 50
rcw1 tester_s cw1 50
rcw0 tester_s cw0 50
