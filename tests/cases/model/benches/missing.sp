Kairel model test deck with a missing include
.include ../cells/kairel_sa.spice
.include absent.inc
.end
