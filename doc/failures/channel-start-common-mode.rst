Channel benches started with the common mode still settling
===========================================================

The CMFB node of the OTA is reached only by the switched capacitors of sc_cmfb. The first channel benches set it to 0.8 V at the operating point, which left the output common mode away from its steady level. The switched capacitors move it back by only a share of the error each cycle, and at ss_cold this took most of the INL sweep. The differential output moves with the output common mode, because the two sides carry plates of 1 pF + ΔC and 1 pF − ΔC, so a common-mode error does not divide equally between them, and the drift ended up in the samples. The drift read as 0.283 % FS of INL and 0.174 % FS of settling error at ss_cold in the first whole sign-off run. That run still had the multi-finger OTA devices (see "Multi-finger devices took the wrong model bin"), but the inl bench at ss_cold with the present OTA and the old start still gave 0.291 % FS, so the start caused it.

The benches now hold the CMFB node, during the first nanosecond only, at the level that the switched capacitors hold in steady state (vbcm plus the output common-mode error), through a current source that is switched off after 1 ns (benches/channel_start.spice). The circuit is unchanged, and startup.spice, which judges the start from power-up, does not use this start. With it, `signoff sim signoff/hosta_charge.toml inl --corner ss_cold` gave 0.0065 % FS and `signoff sim ... settle --corner ss_cold` gave 0.0083 % FS.
