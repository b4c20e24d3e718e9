STORC: second review of the plan
================================

Cases found by reading the plan and the specification, each checked here by the shortest
simulation that shows it. Each case that held for the plan is entered below, shortly, with what
the design now does and the run that shows it.

1. Common-mode loop in the OTA's held state
-------------------------------------------

*Held for the plan.* In every PH1, and through clocks 12-15, the OTA is held: summing nodes on VCM,
outputs shorted, neither capacitor set on the outputs. The common-mode loop still closes through
the CMFB capacitors, but its load falls from about 2.8 pF to about 0.35 pF a side, so its crossover
rises several times; the plan's loop_cm judged only the hold and amplify configurations.

*Now.* The loop bench (benches/loop.sp) breaks the common-mode loop in three configurations, each
with its own load: hold, amplify, and the held state (outputs shorted by storc_tg, the refresh
capacitor CS placed across CC in PH1). ``cm_pm_deg``, the figure of row loop_cm, is the worst of the
three; ``cm_pm_held_deg`` is printed on its own. Schematic, signoff sim of the loop bench at four
corners with the OTA as now sized: the held state is the worst of the three, 76.7 deg at tt, 75.6 at
ss_cold and ss_hot, 78.0 at ff_hot, against 45 (first cut of the OTA: 71.7 deg at ss_cold). No load
capacitor was needed in PH1. The project's configuration keeps the case as a row of its own, loop_cm_held, on
``loop.cm_pm_held_deg``.
