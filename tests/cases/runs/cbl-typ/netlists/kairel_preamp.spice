.subckt kairel_preamp
