register CTRL 0x0 rw "Control" {
    field MODE 0 2 4 "mode"
}
