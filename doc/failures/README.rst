Design failure notes
====================

One note for each failure met while the first cut was built. Figures in the
notes come from single-block decks run outside CI on 2026-12-25, which
were not committed, unless a note names a sign-off run or a command.
