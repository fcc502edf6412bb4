hold butterfly
.include ip/bitcell.spi
