"""SKY130 analog layout primitives and the audio-converter blocks built from them."""
