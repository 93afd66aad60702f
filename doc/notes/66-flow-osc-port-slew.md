# OSC's port transition at the Liberty limit left its first clock buffer over it

Seen: the flow's final report (report_check_types -max_slew, a scratch run of `flow/run.sh` on this
branch) listed clkbuf_0_osc/A and clkbuf_regs_0_osc/A at 1.50 ns against a 1.50 ns limit, 1 ps
over it.

Cause: flow/jts_fdc.sdc gave port osc a 1.5 ns input transition, the bound of the row
osc_transition, which equals sky130_fd_sc_hd's default maximum transition. The port's wire to the
first buffer adds to it, so any wire puts the buffer's input over the limit.

Fix: the port gets 1.0 ns: above the worst measured OSC transition into the converter's pin and
its wire (0.69 ns at ss_cold, bench freq, extracted core, CI run of commit 3908beb) and under the
limit by the wire's share. The flow bench's sessions then found no slew, capacitance or fanout
violation at either corner.
