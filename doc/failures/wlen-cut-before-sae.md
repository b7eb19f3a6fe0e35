# Word line closed before SAE

WLEN was first cut by the inverse of the SAE latch node inside rs_ctrl, ahead of the SAE buffer. The buffer drives the 16 sense amplifiers, so WLEN fell 0.12 ns before SAE reached 50% at tt, and the row could close before the amplifiers were enabled.

WLEN is now cut from the buffered SAE net. At tt WLEN falls 0.2 ns after SAE crosses 50%, and 0.34 ns after at ss_cold.
