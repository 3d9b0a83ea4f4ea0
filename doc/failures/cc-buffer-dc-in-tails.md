# Dedicated Cc buffer multiplied the input tails

A first Cc current buffer of its own (6 uA) returned its DC current through the diode of the VFB-gated branch. That diode also drives the class-AB tail feedback, so the buffer's current was multiplied into both input tails: the amplifier drew 143 uA and the output sat 58 mV high.

The separate buffer was dropped. Cc now enters the source of an output cascode, which serves as the common-gate current buffer and carries only the output branch's own rest current, so no DC path is added. Found with an operating-point print of the ground current and the input nodes at tt.
