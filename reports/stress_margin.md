# Stress margin: the highest pad voltage the receive path holds

Regenerate: `make margin`. Magic-extracted netlists; the cell is brought into receive-high by its
overstress mode (pad at the corner's I/O swing), then the pad is swept slowly at DC (ngspice `dc`,
each point from the last) and every device's |Vgs|, |Vgd|, |Vds| is read. The table gives the
highest pad voltage of the unbroken passing run that contains the I/O swing, 10 mV steps.

| cell | corner | VDD | pad swing | highest pad V, every device <= 1.2 V | limited by | highest pad V, every device <= the corner's VDD | limited by |
|---|---|---:|---:|---:|---|---:|---|
| scarp_rxtol3 | tt | 1.20 | 3.30 | 3.60 V | X3 | 3.60 V (1.20 V) | X3 |
| scarp_rxtol3 | ss | 1.08 | 3.00 | 3.36 V | X3 | 3.36 V (1.20 V) | X3 |
| scarp_rxtol3 | ff | 1.32 | 3.60 | none | X0 | 3.96 V (1.32 V) | X3 |
| scarp_trxtol3 | tt | 1.20 | 3.30 | 3.60 V | XMN2 | 3.60 V (1.20 V) | XMN2 |
| scarp_trxtol3 | ss | 1.08 | 3.00 | 3.36 V | XMN2 | 3.36 V (1.20 V) | XMN2 |
| scarp_trxtol3 | ff | 1.32 | 3.60 | none | XMPGB | 3.96 V (1.32 V) | XMN2 |

At ff the core rail itself is 1.32 V: devices between VDD and VSS (the input inverter, the pre-driver) see that corner's VDD whatever the pad does, so the 1.2 V column can only say "none" there; the second column judges every device against the corner's own VDD.

Answer to "what pad voltage can I drive into it?": the 1.2 V column at tt and ss, and the corner-VDD column at ff, per cell.
