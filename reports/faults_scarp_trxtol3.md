# Planted faults: scarp_trxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check; it must fail for its stated reason.
Regenerate: `scarp faults scarp_trxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_high: overstress: MN0=XMN0(N1,PD,VSS) DC vgd=1.693 V > 1.2 V; tt/receive_high: overstress: MN0=XMN0(N1,PD,VSS) DC vds=1.693 V > 1.2 V; tt/receive_high: overstress: Xm4(PAD,G1,N2) DC vgd=2.100 V > 1.2 V |
| MP1 contact removed (node 1 not restored) | overstress | yes | tt/receive_high: overstress: MN0=XMN0(N1,PD,VSS) DC vgd=1.214 V > 1.2 V; tt/receive_high: overstress: MN0=XMN0(N1,PD,VSS) DC vds=1.214 V > 1.2 V; tt/receive_high: overstress: MNS2=XMNS2(VSS,N1,X2) DC vgs=1.214 V > 1.2 V |
| MPK contact removed (node N2X not clamped while the pad is low) | overstress | yes | tt/transmit_low: overstress: MNR=XMNR(N2,PAD,N2X) DC vgs=1.278 V > 1.2 V; tt/transmit_low: overstress: MNR=XMNR(N2,PAD,N2X) DC vds=1.278 V > 1.2 V; tt/transmit_low: overstress: Xm38(N2X,N2,a_56996_418_h) DC vgs=1.278 V > 1.2 V |
