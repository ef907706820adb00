# Design notes

One note for each design failure met, with its cause, its fix and the run that showed it; a limit
still missed carries its recorded attempts. Runs named `signoff sim build/work/BLOCK.toml ...`
were made while a block was designed, with a working configuration that had the same [spice]
options and leaf cells as signoff/sar10.toml and listed only that block's benches; those
configurations live in build/ and are not kept. All figures here are schematic unless a note
says otherwise.
