===============================
levelgear design review results
===============================

1. Findings on the plan
=======================

The plan was reviewed before design work against the specification alone. Each finding
below was shown with a failing case, and the plan was changed before any block was
sized. The table gives the finding, its severity, the fix that is now in the design
and what covers it. A cover that names a key without a colon is a part listed in the
project's pending list and not yet built.

====== ============================================ ======== ================================================ ===============================================
ID     Failing case                                 Severity Fix                                              Cover
====== ============================================ ======== ================================================ ===============================================
DR-1   Beta-multiplier pump current makes I_cp R    serious  Unit current is a vdd ladder tap forced across   bias bench figure icp_r_v at every corner;
       rise 1.53x at 125 C; wide-gear margin                 a res_high_po resistor matched to the filter     model rows (pending: model)
       42 to 45 degrees at ss_hot                            R, so I_cp R is vdd times a resistor ratio
DR-2   Trim from the secant slope misses the        serious  Three counts, a fit of f(vctrl) and the code     pending: trim, model
       local gain by 0.64 to 1.20                            from the slope at the predicted lock voltage
DR-3   One-sided band search at ss_hot, N = 18,     serious  Count the other bracketing band, keep the        ring bench figure band_step_max_pct;
       locks at 0.43 V                                       nearer, band steps of at most 9%, step the band  pending: band_search
                                                             when the lock voltage is outside 0.6 to 1.1 V
DR-4   One-step change of N forces recalibration    serious  Keep the band when the fit's lock voltage lies   pending: model (relock row), trim
       and a 63 us relock                                    inside 0.6 to 1.1 V
DR-5   Shift to the middle gear lands on the wrong  serious  Held results with win, rise and seq; shift at   logic testbench cases at N = 13, 15 and 17;
       reference edge; flags raced the update                the fb edge after a falling-edge result          loop bench at N = 17 (lock_typical)
DR-6   Stopped feedback clock freezes lock          serious  Divider works to the ring's top frequency;      div bench at the top frequency (ratio_errors);
       detection with the flag high                          reference-domain supervision of the fb count;    logic testbench cases with fb stopped, at half
                                                             20 us limit on the wide gear                     and at double rate
DR-7   Every reset runs a 63 us calibration, so     serious  fast_start and start_narrow, sampled at reset    logic testbench start cases; loop and power
       no transistor run can start in lock                   release with band and code overridden; .ic on    benches start from preset codes
                                                             the filter
DR-8   Loop run time unbudgeted; fallback could     serious  Typical run records its points and seconds a     loop bench figures time_points, cpu_s;
       not measure deterministic jitter                      point; fallback starts from the settled state    README run table
                                                             and runs at least 40 cycles
DR-9   Crossing corners read as typical devices     serious  Crossings of ss with low R and C and ff with     pending: crossing_runs
       with extreme passives                                 high R and C, each at -40 and 125 C
DR-10  Spur budget at 250 MHz/V while K_vco         minor    K_vco/f at most 0.4 per volt; 2 mV ripple        ring bench figure kvco_max_per_v;
       reaches 450 MHz/V                                     budget; pump bench on the steepest band          pending: pump bench (ref_spur)
DR-11  K_vco measurement error near 10%             minor    1024-cycle counts, 2 us wait after a preset,     pending: trim
                                                             vdd cancelled by the V/R bias
DR-12  Ring jitter share ignored peaking            minor    Ring target of -93 dBc/Hz at 1 MHz               pending: noise budget (integrated_jitter)
DR-13  Leakage budgeted at the fast corner          minor    vctrl leakage below 3 nA at 125 C                cp and lf bench figures leak_na at ss_hot
DR-14  vctrl parasitics unbudgeted                  minor    C2 is the node's total capacitance               lf bench figure c2_pf
DR-15  Flow timed clk_fb too slowly                 minor    clk_fb timed at 5 ns                             pending: flow
DR-16  A write of 44 aliased to N = 12              minor    Range check on all eight data bits               logic testbench range-check case
DR-17  Ring nodes carried no wire load              minor    Estimated wire capacitance on every net          every block netlist (cw_ capacitors)
====== ============================================ ======== ================================================ ===============================================

2. Second reading of the plan
=============================

A second reading of the plan and the specification, with no simulation, raised the five
cases below. Each was checked against the design as built, and the outcome is given.

====== ============================================ ======== ================================================ ===============================================
ID     Failing case                                 Severity Outcome                                          Cover
====== ============================================ ======== ================================================ ===============================================
SR-1   A recovery reset clears the fb edge counter  serious  Fixed. The Gray counter is outside the          logic testbench supervisor cases (N equals the
       and the fb domain's N, so the loop relocks            feedback domain's reset, and N is sent again     written value after recovery)
       at 750 MHz with the flag high                         from the reference domain before every close
SR-2   Drift of supply or temperature after         serious  Open. Band search and its margin rule are not    pending: drift_after_calibration
       calibration moves vctrl out of the window             built; a fixed-band sweep over supply and
                                                             temperature is planned with them
SR-3   Range rows use 0.5 to 1.2 V while            serious  Open. The ring bench is to report the range     pending: range_at_ladder_voltages
       calibration accepts only V_lo to V_hi at              between the ladder voltages at each corner's
       the corner's supply                                   supply against the same limits
SR-4   Trim spread of I K_vco/N reaches about 1.48  serious  Open. The trim is not built. It must space the   pending: trim
       and count error is 10% at N = 12                      codes geometrically, count longer, trim for
                                                             absolute R and assert +-20% in the model
SR-5   The logic samples win, rise and seq while    serious  Fixed. The window detector takes fb and         window bench figures update_delay_ns and
       they change when the reference leads by               updates its results 3 to 4 ns after each fb      flag_errors
       about 4 ns                                            rising edge, clear of the next one
====== ============================================ ======== ================================================ ===============================================
