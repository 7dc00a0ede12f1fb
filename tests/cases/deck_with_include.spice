Deck that includes a project file
.lib /somewhere/models.lib tt
.include tests/cases/included_subckt.spice
x1 a 0 unit
.end
