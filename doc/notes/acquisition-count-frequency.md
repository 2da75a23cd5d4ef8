# Acquisition bench: count frequency at each corner

The bench counts at the next multiple of 50 MHz at or above both 750 MHz and the fastest band at the narrow window's top, measured in the same run: 950 MHz at tt, 750 MHz at ss (band 0 reaches 655 MHz there) and 1300 MHz at ff (band 0 reaches 1251 MHz). A scratch run of the ss deck at 1250 MHz, about the ff ring's fastest frequency, miscounted (33 and 9 ring cycles in alternate reference periods instead of 25), while 750 MHz counts exactly. A slow die cannot run its ring at the fast die's frequency, so each corner is checked at its own ring's top.
