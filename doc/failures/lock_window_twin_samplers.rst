Twin samplers on the lock window's taps
=======================================

The lock window first balanced its taps with two twin samplers, so that each early and late tap drove
one sampler clock and one sampler data input. The twins' outputs drove nothing, and each sat on a
dynamic node with no DC path while its clock was low. In ``signoff sim signoff/wavrix.toml blocks
--corner tt_0v70_25c`` on commit b4fca81 the whole top's operating point then failed at 125 °C in both
of the testbench's first attempts, every 125 °C ring and timing run started from rest with its 12 ns
preroll, and the testbench took 18.2 CPU minutes against 10.4 before. A window run at 125 °C took 98 s
against 32 s. The window detector's own testbench had met the same failure at the bias's IREF node and
starts from the bias's operating point.

The twins are now replaced by a replica of a sampler's clock input (an inverter of two and four fins) on
each early tap and of its data input (one fin each) on each late tap. Every node of the window has a DC
path, and the top's operating point at 125 °C converged at the first attempt in a copy of that run's
window deck.
