* forwarded clock, launched with the data at the dram end
xclock_source clock_p clock_n clock_source start={clock_start-7.5p}
xclock_channel clock_p clock_n ck_p ck_n clock_channel
