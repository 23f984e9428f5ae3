# sc12t characteriser
