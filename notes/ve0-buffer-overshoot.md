# VE0 buffer overshot at ss_cold

Stab bench, 5 % VREF step at 6.5 us, schematic. The new row stability_ve0_buffer read the
VE0 buffer's overshoot as 9.84 % at ss_cold against its 10 % limit.

Cause: the buffer is a one-stage OTA whose 12x output mirror hangs 13 pfet gates on the
diode node ea. With 6 pF on VE0 the output's unity-gain frequency sat close to the pole of
that node, which is slowest at ss_cold.

Fix: a second 6 pF MIM on VE0. The overshoot fell to 0.93 % at ss_cold in the same run
(`signoff sim signoff/healm.toml stab --corner ss_cold`).
