register CTRL 0x2 rw "Control" {
    field START 0 1 0 "start"
}
register BAND 0x2 rw "Band" {
    field CODE 0 4 0 "code"
}
