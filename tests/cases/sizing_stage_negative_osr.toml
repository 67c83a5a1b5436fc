# The architecture's stage with a negative OSR, which must fail
sample_rate = "2meg"
amplify_time = "250n"
osr = -6
order = 1
levels = 9
gain = 4
c_sample = "1200f"
c_dac = "600f"
c_feedback = "300f"
c_unit = "75f"
beta = 0.13
c_next = "100f"
load = "600f"
full_scale = 1.2
signal_dbfs = -1
settling_error = 0.0025
gain_error = 0.02
dc_gain_db = 54
sndr_db = 66
