# Writes a placed block's DEF, from which the flow's GDS merge draws it unrouted.
read_db $::env(BLOCK_ODB)
write_def $::env(BLOCK_DEF)
