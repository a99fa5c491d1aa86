register CTRL 0x0 rw "Control" {
    field START 0 2 0 "start"
    field MODE  1 2 0 "mode"
}
