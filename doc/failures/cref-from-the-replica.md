# Holding the deselected plates at the replica's input cost the enhancer its gain

The accumulation-mode C_var bank first held its deselected plates at the current amplifier's replica input (CAPR), the one node that already sat at CAP's level. The plates then carried their ripple current into the replica's cascode, whose x49 source drives VG with the sign opposite to the signal path, so the enhancer's improvement at tt fell from 18 to 24 dB to about -6 dB and main_psr_tt read -28.7 dB. CREF is now a diode-connected copy of the TGE device fed by a copy of its load, which follows CAP's level and passes no current towards VG; with it the tt rejection was -53.7 dB again.
