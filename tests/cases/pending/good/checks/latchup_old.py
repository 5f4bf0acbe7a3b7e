# older latch-up check
