# Pump DC bench convergence

The first `pump_dc` deck ran by hand at the default tolerance but failed under signoff, where `reltol=1e-4` is set. The operating points after each `alter` ended in "Transient op failed, timestep too small" with trouble on `ibias` or `vmid`, and one run took five minutes before giving up.

We changed four things, and all three corners now converge:

- Half-size dummy switches with drain and source on the same floating source node (`ns`, `ps`) left the matrix singular at their internal nodes. They made no measurable difference to the charge per pulse, so we removed them from the pump.
- A second pump instance, used to give each hold switch its own source, often failed to converge. The deck now measures both hold switches on the one pump. The `vc1` switch current is the current in R1, taken from the voltage across it, and the `vctrl` switch takes the rest of the source current.
- An operating point solved from scratch with the pump tri-stated, or with `vctrl` at 0.2 V, often failed. Each leakage sweep now solves the enabled pump first at every `vctrl` and then drops `pump_en` in one step (a nested `dc` sweep), and the hold sweeps start with `dn` on and then turn it off. Every sweep runs from 0.45 V down to 0.2 V, and `.nodeset` gives `ibias` and the PMOS gate a starting guess.
- Nodes that carry next to no current in tri-state still broke some sweeps, worst at ff. A shunt of 1 GΩ on every node (`.option rshunt=1e9`) made all three corners converge. A 10 GΩ shunt was not enough at ff.

The shunts draw current from `vctrl` through the floating nodes of the pump, so `leak_ua` overstates the leakage by roughly 13 nA at tt. It stays far below the 0.1 µA limit. A bench that instantiates the pump can meet the same failures, and the same `.option rshunt=1e9` and `.nodeset v(ibias)=0.48` are the first things to try.
