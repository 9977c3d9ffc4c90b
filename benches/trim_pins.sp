* Trim enable and code, idle at the mid-range code

.param tcode=64
vten_src ten_n 0 0
rten ten_n ten 1k
vtc6_src tc6_n 0 {vdd * (floor(tcode / 64) - 2 * floor(tcode / 128))}
rtc6 tc6_n tc6 1k
vtc5_src tc5_n 0 {vdd * (floor(tcode / 32) - 2 * floor(tcode / 64))}
rtc5 tc5_n tc5 1k
vtc4_src tc4_n 0 {vdd * (floor(tcode / 16) - 2 * floor(tcode / 32))}
rtc4 tc4_n tc4 1k
vtc3_src tc3_n 0 {vdd * (floor(tcode / 8) - 2 * floor(tcode / 16))}
rtc3 tc3_n tc3 1k
vtc2_src tc2_n 0 {vdd * (floor(tcode / 4) - 2 * floor(tcode / 8))}
rtc2 tc2_n tc2 1k
vtc1_src tc1_n 0 {vdd * (floor(tcode / 2) - 2 * floor(tcode / 4))}
rtc1 tc1_n tc1 1k
vtc0_src tc0_n 0 {vdd * (tcode - 2 * floor(tcode / 2))}
rtc0 tc0_n tc0 1k
