# OpenSTA segfaults in report_power on a latch group with no data_in or enable, and in openroad only a global activity avoids it
set_power_activity -global -density 0.1 -duty 0.5
