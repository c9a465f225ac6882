"""wicpa: SKY130 layout primitives for RF power amplifiers, and the blocks built from them."""
