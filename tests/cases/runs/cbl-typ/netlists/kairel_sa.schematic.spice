.subckt kairel_sa
