Deck for the copy test
.include fixture.spice
.control
op
.endc
.end
