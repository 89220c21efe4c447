* no device models: the divider has resistors only
