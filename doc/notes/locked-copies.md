# Copies of the locked files

## Seen

The first `signoff run signoff/colmux.toml` failed its lock check with "1 of 3 locked files are
missing or changed: signoff/sense_amp.limits.toml", although every other check passed.

## Cause

The lock check compares every file under the shared lock with its copy in the project, not only
the limits file that the configuration includes.

## Fix

The project keeps an unchanged copy of every locked limits file in `signoff/`, including
`sense_amp.limits.toml`, whose configuration does not exist yet.
