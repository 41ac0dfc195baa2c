# Design failures

Each design failure met is noted here with its cause and fix. No circuit has been simulated yet, so there
is no entry.
