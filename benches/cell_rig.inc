* TRIM CODES
* Each axis's bits at VDDD levels through 100 Ohm, set by the voltage of CODEX or CODEY
* as in rig.inc, so that the bits come up with VDDD. A transient steps a code by
* altering the PWL of its source.
.param codex=16 codey=16
.func stair(c, n) {floor(c/n) + min(1, max(0, (c - n*floor(c/n) - n + 0.1)/0.09))}
Vcodex CODEX 0 dc {codex} PWL(0 {codex})
Vcodey CODEY 0 dc {codey} PWL(0 {codey})
Btx0 TX0 0 V = v(VDDD)*(stair(v(CODEX), 1) - 2*stair(v(CODEX), 2))
Btx1 TX1 0 V = v(VDDD)*(stair(v(CODEX), 2) - 2*stair(v(CODEX), 4))
Btx2 TX2 0 V = v(VDDD)*(stair(v(CODEX), 4) - 2*stair(v(CODEX), 8))
Btx3 TX3 0 V = v(VDDD)*(stair(v(CODEX), 8) - 2*stair(v(CODEX), 16))
Btx4 TX4 0 V = v(VDDD)*(stair(v(CODEX), 16) - 2*stair(v(CODEX), 32))
Bty0 TY0 0 V = v(VDDD)*(stair(v(CODEY), 1) - 2*stair(v(CODEY), 2))
Bty1 TY1 0 V = v(VDDD)*(stair(v(CODEY), 2) - 2*stair(v(CODEY), 4))
Bty2 TY2 0 V = v(VDDD)*(stair(v(CODEY), 4) - 2*stair(v(CODEY), 8))
Bty3 TY3 0 V = v(VDDD)*(stair(v(CODEY), 8) - 2*stair(v(CODEY), 16))
Bty4 TY4 0 V = v(VDDD)*(stair(v(CODEY), 16) - 2*stair(v(CODEY), 32))
Rtx0 TX0 TRIMX0 100
Rtx1 TX1 TRIMX1 100
Rtx2 TX2 TRIMX2 100
Rtx3 TX3 TRIMX3 100
Rtx4 TX4 TRIMX4 100
Rty0 TY0 TRIMY0 100
Rty1 TY1 TRIMY1 100
Rty2 TY2 TRIMY2 100
Rty3 TY3 TRIMY3 100
Rty4 TY4 TRIMY4 100

* OUTPUT LOADS
Cloadx VOUTX 0 10p
Cloady VOUTY 0 10p
