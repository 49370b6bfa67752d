# Bring-up bench built at every corner at once

## What failed

The bringup bench has no_corners set, yet `signoff sim signoff/maupil.toml bringup` ran it at tt, ss and ff in parallel, because the locked bringup and bringup_lock rows name no corners. Each of the three runs called `make bringup-code` in the project's root, so three gcc runs wrote build/bringup_code/maupil_bringup at the same time while the other runs could already be starting it. The first run passed by chance.

## Cause

no_corners does not stop signoff from running a bench at the corners that its rows ask for. A shared output path is therefore raced whenever the rows name no corners.

## Fix

The bench builds the program into its own run folder (`make bringup-code BRINGUP_PROGRAM=$SIGNOFF_DIR/maupil_bringup`) and removes any old copy first, so each corner runs the program that it built. The three runs cost about 11 CPU seconds each.
