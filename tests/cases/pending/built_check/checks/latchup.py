# latch-up check
