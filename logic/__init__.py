"""The byte logic's Python side: the trainer (run.py) that runs the sequencer RTL around a plant."""
