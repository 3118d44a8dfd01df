"""The code that writes, runs and reads ngspice decks for the command benches
(benches/): block runs, ring runs, noise runs and the loop decks. The model
(model/) takes their figures and holds the loop's equations."""
