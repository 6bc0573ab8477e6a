=======================
Kaimir design failures
=======================

1. Design failures
==================

No circuit has been simulated yet, so no design failure has been met. Each failure found later gets a
short note here with its cause and its fix.
