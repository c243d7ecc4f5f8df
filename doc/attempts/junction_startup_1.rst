Start-up junction, attempt 1: well-bias switches on the stage nodes
===================================================================

With each p-well tied to its stage input and each deep n-well to its output, stage
4's p-well stood 1.53 V above its deep n-well 0.25 us after en at tt (start-up
bench, schematic core). Two NMOS and two PMOS a stage that tie the p-well to the
lower and the deep n-well to the higher of the stage input and output brought the
tubs to 0.044 V, but a transfer PMOS drain still stood 0.73 V above its n-well
0.53 us after en, while its top plate passed the stage output.
