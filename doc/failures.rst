Design failures
===============

Each entry names the failure as it was seen in simulation, its cause and the fix that was made.

