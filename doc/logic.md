# STORC logic: schedule and arithmetic

The logic (rtl/) is storc_seq, storc_cal and storc_recon under storc_logic; storc_logic_top wraps
it for ngspice's d_cosim. Every output is a register with an asynchronous active-low reset, so it
is defined as soon as RST_N is low. RST_N and CAL each pass a two-flop synchroniser.

## Sequencer (storc_seq)

A conversion is clocks n = 0..15 of 125 ns; CLK high is PH1, CLK low is PH2. Roles that gate PH2
are registered on the rising edge that starts clock n, roles that gate PH1 on the falling edge of
clock n-1. storc_drv latches each in the phase before the one it gates, so the non-overlap gap is
the hold time. Both registers take the same decode of (clock, conversion) for the clock about to
come.

| conversion | what it does |
|---|---|
| IDLE | settling after reset: both sets reset, OTA held |
| NORM | twelve decisions; clocks 12-15 track VIN for the next conversion |
| CAL | measures W(k): zero input injected in clock k-1, D(k) forced to f in clock k, decisions k+1..15 kept |

The next conversion is chosen on the rising edge of clock 14, so the PH1 roles of its clock 0 are
known in time.

A calibration conversion with k >= 3 runs clock 0 and then clocks k-1..15. Clocks 1..k-2 would only
amplify a residue that nothing uses, and clock 0 stays because the conversion before completes its
Y there. For k >= 2 the set that does not track zero in clock k-1 amplifies the clock-0 sample
there, with the decision taken on it, so that residue stays in range; it is discarded. This saves
42 clocks a pass, 42 * 2^AVG clocks in all (5.25 us at AVG = 0).

## Calibration (storc_cal)

Weights are in units of 1/16 of the last decision (W12 = 16) with F fraction bits. Decisions 9-15
keep nominal weights 16 * 1.93^(12-k). For k = 8 down to 1, N = 2^AVG conversions with D(k) forced
0 add their back-end codes Y(k+1) = sum_{j>k} D(j)W(j) into S0, and N forced 1 into S1; W(k) =
(S0 - S1)/N (Karanicolas 1994, sections 4.4.3 and 4.7). Comparator offset moves S0 and S1 alike and
drops out (section 4.5). Y0 = S0/N of k = 1 is the code of a zero input. The span is the sum of
W(1..12), and M = 2^(10+S)/span comes from one restoring division, one quotient bit a clock.

A finished conversion's Y arrives in clock 0 of the next and is taken on the edge that ends it.
W(k) is written there, at least two edges before the conversion measuring k-1 adds D(k)W(k).
Calibration takes 214 * 2^AVG clocks (26.75 us at AVG = 0), then MW + 2 clocks of division.

## Reconstruction (storc_recon)

D(n) is sampled on the falling edge of clock n and added on the rising edge that ends it. A normal
conversion adds D(1..12), a calibration conversion D(k+1..15). Y is complete in clock 0 of the next
conversion, and DOUT = clamp(512 + round((Y + Yt - Y0) * M / 2^S)) is registered at the end of that
clock with DRDY high for the following clock: one word per 16 clocks, one conversion of latency.
Yt = 8.5 units is half the range of the tail after D12 that a normal conversion leaves undecided,
16 (1/1.93 + 1/1.93^2 + ...) = 17.2 units; it centres the truncated code. DOUT holds 512 from reset and from
each calibration start until M is ready.

## d_cosim vectors (storc_logic_top)

| vector | bits |
|---|---|
| din[6:0] | [0] clk, [1] rst_n, [2] cal, [5:3] avg, [6] d (1 = residue positive) |
| dout[28:0] | [6:0] set A's rst, trkin1, trkin, trkout, trkzero, hold, amp; [13:7] set B's same seven; [14] ota_hold2; [15] force_en; [16] force_bit; [17] drdy; [18] cal_busy; [28:19] dout[9:0] |
